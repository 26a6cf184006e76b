cmfb_twin common-mode loop margin, 1 MHz, twin amplifier and twin cells off, codes 0 and 7

* Break each loop at the XRO bar with a Tian probe: vi in series, ii into the gate side.
* One AC run with vinj and one with iinj give the loop gain.
.param vinj=1 iinj=0

* shared parts of every node: bias, references, two 8-unit cells, the integrating capacitance
* Load each side with the common-mode part of biquad_1's C1 array (cfix 20.01p): four grounded
* base units and, at code 7, all 14 trim units, as cap_cm measures them at tt. The array itself
* stopped the operating point at fast_hot once twin cells shared the node.
.subckt node_base vdd np nn gate vbn vclamp vcm on off code=0 cfix=20.01p
xcore vbn vcmref vcas vclamp vdd 0 bias_core
vcm vcm 0 1.5
vin in 0 1.5
von on 0 {vdd}
voff off 0 0
xa in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xb in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
cp np 0 {cfix*(0.2014+1.1206*code)+40f}
cn nn 0 {cfix*(0.2014+1.1206*code)+40f}
.ends node_base

* 1 MHz node with the twin amplifier off and two switched-off twin cells
.subckt loop_idle vdd code=0
xn vdd np nn gate vbn vclamp vcm on off node_base code={code}
xtwa vcm vcm np nn gate vbn vclamp off on vdd 0 gm_twin units=8 re=3390
xtwb vcm vcm np nn gate vbn vclamp off on vdd 0 gm_twin units=8 re=3390
xcm np nn vcm vbn amp off on vdd 0 cmfb_twin
vi gate amp dc 0 ac {vinj}
ii 0 gate dc 0 ac {iinj}
.nodeset v(np)=1.5 v(nn)=1.5 v(amp)=1.3 v(gate)=1.3
.ends loop_idle

vdd vdd 0 {vdd}

* the node at code 0 and code 7
xidle_zero vdd loop_idle code=0
xidle_seven vdd loop_idle code=1

* Give every node a 1 TOhm shunt. Without it the operating point fails at -40 C,
* where the HBT self-heating model stalls on a singular collector node.
.option rshunt=1e12
.control
set num_threads=1
set loops = ( idle_zero idle_seven )

* check each operating point
echo "cmfb_twin_loop_idle: operating point"
op
foreach n $loops
  let node_cm_{$n} = (v(x{$n}.np)+v(x{$n}.nn))/2
  let clamp_gate_{$n} = v(x{$n}.vclamp)
  print node_cm_{$n} clamp_gate_{$n}
end

* run the voltage injection
echo "cmfb_twin_loop_idle: voltage injection"
ac dec 40 10 1g
foreach n $loops
  let tv_{$n} = -v(x{$n}.amp)/v(x{$n}.gate)
end

* run the current injection
echo "cmfb_twin_loop_idle: current injection"
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 1g

* combine both runs into each loop gain
foreach n $loops
  echo "cmfb_twin_loop_idle: $n"
  let ti_{$n} = i(v.x{$n}.vi)/(1-i(v.x{$n}.vi))
  let loop_{$n} = (ac1.tv_{$n}*ti_{$n}-1)/(ac1.tv_{$n}+ti_{$n}+2)
  let mag_{$n} = mag(loop_{$n})
  let phase_{$n} = 180/pi*cph(loop_{$n})
  meas ac fu_{$n} when mag_{$n}=1 fall=1
  meas ac ph_{$n} find phase_{$n} at=fu_{$n}
  let margin_{$n} = 180 + ph_{$n}
  let crossing_mhz_{$n} = fu_{$n}/1e6
  let gain_db_{$n} = db(mag_{$n}[0])
  print margin_{$n} crossing_mhz_{$n} gain_db_{$n}
end
.endc
.end
