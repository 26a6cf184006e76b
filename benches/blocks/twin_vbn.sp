eight gm_cell and gm_twin pairs on one bias diode while bw toggles both ways

* Feed every tail in the bench from one diode-connected tail unit, as bias_core feeds the channel.
* Eight pairs put about the channel's twin gate area and tail count on vbn.
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* clamp gate: a quarter unit into a clamp-density diode on 0.29 V, as in bias_core
bik vdd vclamp i = 0.25*8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmclamp vclamp vclamp kx 0 sg13_hv_nmos w=2.5u l=1u
vkx kx 0 0.29

* supply, reference and inputs at rest through 500 Ohm per side
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vin src 0 1.5
rsp src inp 500
rsn src inn 500

* bw rises at 5 us and falls at 15 us, 10 ns edges through 1 kOhm
vbw pin 0 pwl(0 0 5u 0 5.01u {vdd} 15u {vdd} 15.01u 0)
rbw pin bw 1k
xdrv bw ent entb enl enlb vdd 0 bw_driver

* one integrating node: a cell, its twin, its common-mode loop and 10 pF a side
.subckt pair inp inn vbn vclamp ent enlb vcm vdd units=8 re=3390
xg inp inn n1p n1n cm vbn vclamp vdd 0 gm_cell units={units} re={re}
xt inp inn n1p n1n cm vbn vclamp ent enlb vdd 0 gm_twin units={units} re={re}
xcm n1p n1n vcm vbn cm vdd 0 cmfb_amp
cp n1p 0 10p
cn n1n 0 10p
.ends pair

* four 8-unit and four 5-unit pairs, as the two biquads hold
x1 inp inn vbn vclamp ent enlb vcm vdd pair units=8 re=3390
x2 inp inn vbn vclamp ent enlb vcm vdd pair units=8 re=3390
x3 inp inn vbn vclamp ent enlb vcm vdd pair units=8 re=3390
x4 inp inn vbn vclamp ent enlb vcm vdd pair units=8 re=3390
x5 inp inn vbn vclamp ent enlb vcm vdd pair units=5 re=3000
x6 inp inn vbn vclamp ent enlb vcm vdd pair units=5 re=3000
x7 inp inn vbn vclamp ent enlb vcm vdd pair units=5 re=3000
x8 inp inn vbn vclamp ent enlb vcm vdd pair units=5 re=3000

.option rshunt=1e12
.control
set num_threads=1
save v(vbn) v(ent) v(enlb) v(bw)
save v(x1.n1p) v(x1.n1n) v(x1.xg.ep) v(x1.xg.en) v(x1.xt.ep) v(x1.xt.en)
save v(x2.n1p) v(x2.n1n) v(x2.xg.ep) v(x2.xg.en) v(x2.xt.ep) v(x2.xt.en)
save v(x3.n1p) v(x3.n1n) v(x3.xg.ep) v(x3.xg.en) v(x3.xt.ep) v(x3.xt.en)
save v(x4.n1p) v(x4.n1n) v(x4.xg.ep) v(x4.xg.en) v(x4.xt.ep) v(x4.xt.en)
save v(x5.n1p) v(x5.n1n) v(x5.xg.ep) v(x5.xg.en) v(x5.xt.ep) v(x5.xt.en)
save v(x6.n1p) v(x6.n1n) v(x6.xg.ep) v(x6.xg.en) v(x6.xt.ep) v(x6.xt.en)
save v(x7.n1p) v(x7.n1n) v(x7.xg.ep) v(x7.xg.en) v(x7.xt.ep) v(x7.xt.en)
save v(x8.n1p) v(x8.n1n) v(x8.xg.ep) v(x8.xg.en) v(x8.xt.ep) v(x8.xt.en)
echo "twin_vbn: bw rises at 5 us, falls at 15 us"
tran 1n 25u 0 2n

* largest VCE over the 32 npn13G2
let vce_top = 0*v(vbn)
let vce_one = v(x1.n1n)-v(x1.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x1.n1p)-v(x1.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x1.n1n)-v(x1.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x1.n1p)-v(x1.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x2.n1n)-v(x2.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x2.n1p)-v(x2.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x2.n1n)-v(x2.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x2.n1p)-v(x2.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x3.n1n)-v(x3.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x3.n1p)-v(x3.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x3.n1n)-v(x3.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x3.n1p)-v(x3.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x4.n1n)-v(x4.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x4.n1p)-v(x4.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x4.n1n)-v(x4.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x4.n1p)-v(x4.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x5.n1n)-v(x5.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x5.n1p)-v(x5.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x5.n1n)-v(x5.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x5.n1p)-v(x5.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x6.n1n)-v(x6.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x6.n1p)-v(x6.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x6.n1n)-v(x6.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x6.n1p)-v(x6.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x7.n1n)-v(x7.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x7.n1p)-v(x7.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x7.n1n)-v(x7.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x7.n1p)-v(x7.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x8.n1n)-v(x8.xg.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x8.n1p)-v(x8.xg.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x8.n1n)-v(x8.xt.ep)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
let vce_one = v(x8.n1p)-v(x8.xt.en)
let vce_top = (vce_top+vce_one+abs(vce_top-vce_one))/2
meas tran vce_rest max vce_top from=4u to=5u
meas tran vce_rise_edge max vce_top from=5u to=15u
meas tran vce_fall_edge max vce_top from=15u to=25u
print vce_rest vce_rise_edge vce_fall_edge

* enable times at vdd/2
meas tran vdd_now avg v(bw) from=10u to=14u
let half = vdd_now/2
meas tran tail_on when v(ent)=half rise=1
meas tran tail_off when v(ent)=half fall=1
meas tran load_on when v(enlb)=half fall=1
meas tran load_off when v(enlb)=half rise=1
let rise_gap_ns = 1e9*(load_on-tail_on)
let fall_gap_ns = 1e9*(tail_off-load_off)
print rise_gap_ns fall_gap_ns

* n1 common mode of the first 8-unit and 5-unit nodes against rest
let cm_eight = (v(x1.n1p)+v(x1.n1n))/2
meas tran rest_eight avg cm_eight from=4u to=5u
meas tran rise_low_eight min cm_eight from=5u to=15u
meas tran rise_high_eight max cm_eight from=5u to=15u
meas tran fall_low_eight min cm_eight from=15u to=25u
meas tran fall_high_eight max cm_eight from=15u to=25u
let n1_eight_rise_dip_mv = 1e3*(rise_low_eight-rest_eight)
let n1_eight_rise_peak_mv = 1e3*(rise_high_eight-rest_eight)
let n1_eight_fall_dip_mv = 1e3*(fall_low_eight-rest_eight)
let n1_eight_fall_peak_mv = 1e3*(fall_high_eight-rest_eight)
print n1_eight_rise_dip_mv n1_eight_rise_peak_mv n1_eight_fall_dip_mv n1_eight_fall_peak_mv
let cm_five = (v(x5.n1p)+v(x5.n1n))/2
meas tran rest_five avg cm_five from=4u to=5u
meas tran rise_low_five min cm_five from=5u to=15u
meas tran rise_high_five max cm_five from=5u to=15u
meas tran fall_low_five min cm_five from=15u to=25u
meas tran fall_high_five max cm_five from=15u to=25u
let n1_five_rise_dip_mv = 1e3*(rise_low_five-rest_five)
let n1_five_rise_peak_mv = 1e3*(rise_high_five-rest_five)
let n1_five_fall_dip_mv = 1e3*(fall_low_five-rest_five)
let n1_five_fall_peak_mv = 1e3*(fall_high_five-rest_five)
print n1_five_rise_dip_mv n1_five_rise_peak_mv n1_five_fall_dip_mv n1_five_fall_peak_mv

* Compare vbn with rest and time it back within 10 mV after each pin edge. A deviation that never reaches
* 10 mV counts as no recovery time.
meas tran vbn_rest avg v(vbn) from=4u to=5u
meas tran vbn_rise_low min v(vbn) from=5u to=15u
meas tran vbn_rise_high max v(vbn) from=5u to=15u
meas tran vbn_fall_low min v(vbn) from=15u to=25u
meas tran vbn_fall_high max v(vbn) from=15u to=25u
let vbn_rise_dip_mv = 1e3*(vbn_rise_low-vbn_rest)
let vbn_rise_peak_mv = 1e3*(vbn_rise_high-vbn_rest)
let vbn_fall_dip_mv = 1e3*(vbn_fall_low-vbn_rest)
let vbn_fall_peak_mv = 1e3*(vbn_fall_high-vbn_rest)
print vbn_rest vbn_rise_dip_mv vbn_rise_peak_mv vbn_fall_dip_mv vbn_fall_peak_mv
let vbn_error = abs(v(vbn)-vbn_rest)
meas tran vbn_rise_worst max vbn_error from=5u to=15u
meas tran vbn_fall_worst max vbn_error from=15u to=25u
let vbn_rise_recovery_ns = 0
let vbn_fall_recovery_ns = 0
if vbn_rise_worst > 10m
  meas tran vbn_rise_back when vbn_error=10m fall=last from=5u to=15u
  let vbn_rise_recovery_ns = 1e9*(vbn_rise_back-5u)
end
if vbn_fall_worst > 10m
  meas tran vbn_fall_back when vbn_error=10m fall=last from=15u to=25u
  let vbn_fall_recovery_ns = 1e9*(vbn_fall_back-15u)
end
print vbn_rise_recovery_ns vbn_fall_recovery_ns
.endc
.end
