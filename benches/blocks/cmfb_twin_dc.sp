cmfb_twin operating point in both modes

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vin in 0 1.5
xcore vbn vcmref vcas vclamp vdd 0 bias_core

* enables held for each mode
von on 0 {vdd}
voff off 0 0

* node with two 8-unit cells and today's amplifier
.subckt node_today in vcm vbn vclamp vdd on off
vsa vdd la 0
vsb vdd lb 0
vta ta 0 0
vtb tb 0 0
vam vdd am 0
xa in in np nn gate vbn vclamp la ta gm_cell units=8 re=3390
xb in in np nn gate vbn vclamp lb tb gm_cell units=8 re=3390
xcm np nn vcm vbn gate am 0 cmfb_amp
.nodeset v(np)=1.5 v(nn)=1.5 v(gate)=1.3
.ends node_today

* node with two 8-unit cells, twin amplifier off
.subckt node_low in vcm vbn vclamp vdd on off
vsa vdd la 0
vsb vdd lb 0
vta ta 0 0
vtb tb 0 0
vam vdd am 0
xa in in np nn gate vbn vclamp la ta gm_cell units=8 re=3390
xb in in np nn gate vbn vclamp lb tb gm_cell units=8 re=3390
xcm np nn vcm vbn gate off on am 0 cmfb_twin
.nodeset v(np)=1.5 v(nn)=1.5 v(gate)=1.3
.ends node_low

* node with two 8-unit cells and two always-on twins, twin amplifier on
.subckt node_high in vcm vbn vclamp vdd on off
vsa vdd la 0
vsb vdd lb 0
vta ta 0 0
vtb tb 0 0
vam vdd am 0
xa in in np nn gate vbn vclamp la ta gm_cell units=8 re=3390
xb in in np nn gate vbn vclamp lb tb gm_cell units=8 re=3390
xc in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xd in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xcm np nn vcm vbn gate on off am 0 cmfb_twin
.nodeset v(np)=1.5 v(nn)=1.5 v(gate)=1.3
.ends node_high

* the same node with the twin diode on and its sink off, as in finding 28
.subckt node_shared in vcm vbn vclamp vdd on off
vsa vdd la 0
vsb vdd lb 0
vta ta 0 0
vtb tb 0 0
vam vdd am 0
xa in in np nn gate vbn vclamp la ta gm_cell units=8 re=3390
xb in in np nn gate vbn vclamp lb tb gm_cell units=8 re=3390
xc in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xd in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xcm np nn vcm vbn gate off off am 0 cmfb_twin
.nodeset v(np)=1.5 v(nn)=1.5 v(gate)=1.3
.ends node_shared

xtoday in vcm vbn vclamp vdd on off node_today
xlow in vcm vbn vclamp vdd on off node_low
xhigh in vcm vbn vclamp vdd on off node_high
xshared in vcm vbn vclamp vdd on off node_shared

.option rshunt=1e12
.control
set num_threads=1
echo "cmfb_twin_dc: operating point"
op

* report each node: load and tail current per unit and side, common mode, drive
foreach node today low high shared
  let load_unit_ua_{$node} = 1e6*(i(v.x{$node}.vsa)+i(v.x{$node}.vsb))/32
  let tail_unit_ua_{$node} = 1e6*(i(v.x{$node}.vta)+i(v.x{$node}.vtb))/32
  let load_over_tail_{$node} = load_unit_ua_{$node}/tail_unit_ua_{$node}
  let node_cm_{$node} = (v(x{$node}.np)+v(x{$node}.nn))/2
  let drive_{$node} = v(x{$node}.xcm.drive)
  let amp_supply_ua_{$node} = 1e6*i(v.x{$node}.vam)
  print load_unit_ua_{$node} tail_unit_ua_{$node} load_over_tail_{$node} node_cm_{$node} drive_{$node} amp_supply_ua_{$node}
end

* split the twin amplifier supply over its three diodes by their degeneration drops
* Skip the 1 MHz mode, where the twin's source floats and its drop means nothing.
foreach node high shared
  let drop_one = v(vdd)-v(x{$node}.xcm.d1)
  let drop_two = v(vdd)-v(x{$node}.xcm.d2)
  let drop_twin = v(vdd)-v(x{$node}.xcm.d3)
  let drops = drop_one+drop_two+drop_twin
  let drive_diode_ua_{$node} = amp_supply_ua_{$node}*drop_two/drops
  let twin_diode_ua_{$node} = amp_supply_ua_{$node}*drop_twin/drops
  print drive_diode_ua_{$node} twin_diode_ua_{$node}
end

* compare the bw-low amplifier with today's
let drive_shift_mv = 1e3*(drive_low-drive_today)
let node_shift_mv = 1e3*(node_cm_low-node_cm_today)
let vbn_bias = v(vbn)
let vclamp_bias = v(vclamp)
print drive_shift_mv node_shift_mv vbn_bias vclamp_bias
.endc
.end
