cmfb_amp holds the loads off until its tail current flows

* supply ramps in 100 ns, the bias follows 5 us later
vdd vdd 0 pwl(0 0 100n {vdd})
vbias bias 0 pwl(0 0 5u 0 6u 1)

* bias: PTAT unit current, gated by the delayed bias step
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = v(bias)*8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u
vcm vcm 0 pwl(0 0 100n 1.5)

* node with gin, gfb and gq loads, outputs loaded by their grounded caps
vin inp 0 pwl(0 0 100n 1.5)
xgin inp inp np nn gate vbn 0 vdd 0 gm_cell units=8 re=3390
xgfb inp inp np nn gate vbn 0 vdd 0 gm_cell units=8 re=3390
xgq nn np np nn gate vbn 0 vdd 0 gm_cell units=5 re=3000
xcm np nn vcm vbn gate vdd 0 cmfb_amp
cp np 0 1.74p
cn nn 0 1.74p

.option rshunt=1e12
.control
set num_threads=1
save v(vdd) v(gate) v(np) v(nn) vdd#branch
echo "cmfb_start: 100 ns supply ramp, bias after 5 us"
tran 2n 30u 0 5n uic

* compare the gate with the supply while the tail has no current
let gate_drop = v(vdd)-v(gate)
meas tran gate_drop_max_off max gate_drop from=100n to=5u
meas tran node_max_off max v(np) from=0 to=5u
let supply_draw_ua = -1e6*vdd#branch
meas tran supply_off_ua max supply_draw_ua from=200n to=5u
print gate_drop_max_off node_max_off supply_off_ua

* time the node's rise to vcm once the bias starts at 5 us
meas tran node_rise when v(np)=1.45 rise=1 from=5u
meas tran node_settled avg v(np) from=29u to=30u
let settle_us = 1e6*(node_rise-5u)
print settle_us node_settled
.endc
.end
