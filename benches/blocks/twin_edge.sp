gm_cell and gm_twin on two 10 pF integrating nodes while bw toggles both ways

* Bias the tails from a diode-connected tail unit on its own rppd bar, as bias_core does,
* so the twin's tail charge moves vbn as it would in the channel.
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

* switch gates of the other seven twins in the channel
cent ent 0 0.8p
cenlb enlb 0 2.2p

* input cell and its twin on n1, held by its own common-mode loop
xgin inp inn n1p n1n cm1 vbn vclamp vdd 0 gm_cell units=8 re=3390
xtin inp inn n1p n1n cm1 vbn vclamp ent enlb vdd 0 gm_twin units=8 re=3390
xcm1 n1p n1n vcm vbn cm1 vdd 0 cmfb_amp
c1p n1p 0 10p
c1n n1n 0 10p

.option rshunt=1e12
.control
set num_threads=1
save v(n1p) v(n1n) v(vbn) v(cm1) v(bw) v(ent) v(enlb)
save v(xgin.ep) v(xgin.en) v(xtin.ep) v(xtin.en)
echo "twin_edge: bw rises at 5 us, falls at 15 us"
tran 1n 25u 0 2n

* largest VCE of the four npn13G2
let vce_gin_p = v(n1n)-v(xgin.ep)
let vce_gin_n = v(n1p)-v(xgin.en)
let vce_twin_p = v(n1n)-v(xtin.ep)
let vce_twin_n = v(n1p)-v(xtin.en)
let vce_gin = (vce_gin_p+vce_gin_n+abs(vce_gin_p-vce_gin_n))/2
let vce_twin = (vce_twin_p+vce_twin_n+abs(vce_twin_p-vce_twin_n))/2
let vce_top = (vce_gin+vce_twin+abs(vce_gin-vce_twin))/2
meas tran vce_rest max vce_top from=4u to=5u
meas tran vce_rise_edge max vce_top from=5u to=15u
meas tran vce_fall_edge max vce_top from=15u to=25u
print vce_rest vce_rise_edge vce_fall_edge

* smallest VCE of the input cell, to watch for saturation in the dips
let vce_gin_low = (vce_gin_p+vce_gin_n-abs(vce_gin_p-vce_gin_n))/2
meas tran vce_rise_low min vce_gin_low from=5u to=15u
meas tran vce_fall_low min vce_gin_low from=15u to=25u
print vce_rise_low vce_fall_low

* order and gap of the enables at vdd/2
meas tran vdd_now avg v(bw) from=10u to=14u
let half = vdd_now/2
meas tran tail_on when v(ent)=half rise=1
meas tran load_on when v(enlb)=half fall=1
meas tran load_off when v(enlb)=half rise=1
meas tran tail_off when v(ent)=half fall=1
let rise_gap_ns = 1e9*(load_on-tail_on)
let fall_gap_ns = 1e9*(tail_off-load_off)
print rise_gap_ns fall_gap_ns

* n1 common mode against its rest value
let n1_cm = (v(n1p)+v(n1n))/2
meas tran n1_rest avg n1_cm from=4u to=5u
meas tran n1_rise_low min n1_cm from=5u to=15u
meas tran n1_rise_high max n1_cm from=5u to=15u
meas tran n1_fall_low min n1_cm from=15u to=25u
meas tran n1_fall_high max n1_cm from=15u to=25u
meas tran n1_end_high avg n1_cm from=14u to=15u
meas tran n1_end_low avg n1_cm from=24u to=25u
let n1_rise_dip_mv = 1e3*(n1_rise_low-n1_rest)
let n1_rise_peak_mv = 1e3*(n1_rise_high-n1_rest)
let n1_fall_dip_mv = 1e3*(n1_fall_low-n1_rest)
let n1_fall_peak_mv = 1e3*(n1_fall_high-n1_rest)
let n1_settled_high_mv = 1e3*(n1_end_high-n1_rest)
let n1_settled_low_mv = 1e3*(n1_end_low-n1_rest)
print n1_rest n1_rise_dip_mv n1_rise_peak_mv n1_fall_dip_mv n1_fall_peak_mv n1_settled_high_mv n1_settled_low_mv

* vbn against its rest value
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

* Time vbn back within 10 mV of rest after each pin edge. A deviation that never reaches
* 10 mV counts as no recovery time.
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
