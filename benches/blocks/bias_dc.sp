bias core operating point and clamp reference
* supply
vdd vdd 0 pwl(0 0 10u {vdd})
vdl vdl 0 {vdd}

* core under test
xcore vbn vcm vcas vclamp vdd 0 bias_core

* vbn load, 62 tail units
xmtail vdl vbn stail 0 sg13_hv_nmos w=620u l=2u ng=62
xrtail stail 0 0 rppd w=124u l=60u

* vcm load, eight error-amplifier gates
xmcm vdl vcm scm 0 sg13_hv_nmos w=80u l=2u ng=8
rcm scm 0 20k

* vcas load, two follower cascodes
xmcas vdl vcas scas 0 sg13_hv_nmos w=192u l=1u ng=32
icas scas 0 68u

* gm_cell pairs with both bases at 0 V and the collectors at the top of the vcm range
vtop top 0 1.55
xlow8 0 0 top top vdl vbn vclamp vdl 0 gm_cell units=8 re=3390
xlow5 0 0 top top vdl vbn vclamp vdl 0 gm_cell units=5 re=3000

* gm_cell pairs in operation, bases and collectors at the bottom of the vcm range
ebot bot 0 vcm 0 1
vshift bot bot_low 0.05
xrun8 bot_low bot_low bot_low bot_low vdl vbn vclamp vdl 0 gm_cell units=8 re=3390
xrun5 bot_low bot_low bot_low bot_low vdl vbn vclamp vdl 0 gm_cell units=5 re=3000

* clamp copies, each with its source forced to a tail voltage and its drain at a collector
vlk8 dlk8 0 1.5
elk8 slk8 0 xrun8.tail 0 1
xmlk8 dlk8 vclamp slk8 0 sg13_hv_nmos w=80u l=1u ng=8
vlk5 dlk5 0 1.5
elk5 slk5 0 xrun5.tail 0 1
xmlk5 dlk5 vclamp slk5 0 sg13_hv_nmos w=50u l=1u ng=5
von8 don8 0 1.5
elo8 slo8 0 xlow8.tail 0 1
xmon8 don8 vclamp slo8 0 sg13_hv_nmos w=80u l=1u ng=8

* clamp copy held at 1 uA, whose source is the lowest tail that keeps the leakage below that
xmone vdl vclamp sone 0 sg13_hv_nmos w=80u l=1u ng=8
ione sone 0 1u

* clamp copy that must carry 84 uA
xmful vdl vclamp sful 0 sg13_hv_nmos w=80u l=1u ng=8
iful sful 0 84u

* R_b replica and temperature for the PTAT check
vrb rbr 0 1
xrbr rbr 0 0 rppd w=2u l=40u
btemp tk 0 v=temper+273.15

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vbn vcm vcas vclamp tk xcore.rb_hi xcore.rb_lo vdd#branch vrb#branch
save xlow8.tail xlow5.tail xrun8.tail xrun5.tail sful vlk8#branch vlk5#branch von8#branch sone
echo "bias_dc: supply ramp and settling"
tran 50n 60u uic

* average over the last 10 us
echo "bias_dc: measuring"
let drop = v(xcore.rb_hi)-v(xcore.rb_lo)
let isupply = vdd#branch
meas tran vrb_drop avg drop from=50u to=60u
meas tran vbn_v avg v(vbn) from=50u to=60u
meas tran vcm_v avg v(vcm) from=50u to=60u
meas tran vcas_v avg v(vcas) from=50u to=60u
meas tran vclamp_v avg v(vclamp) from=50u to=60u
meas tran idd_a avg isupply from=50u to=60u
meas tran tk_v avg v(tk) from=50u to=60u
let rb_ohm = -1/vrb#branch[0]
let iu_ua = 1e6*vrb_drop/rb_ohm
let vt = 8.617333e-5*tk_v
let iu_rb_over_vt = vrb_drop/vt
let ln8 = ln(8)
let ptat_error_pct = 100*(iu_rb_over_vt/ln8 - 1)
let idd_ua = -1e6*idd_a
echo "rb_ohm = $&rb_ohm"
echo "iu_ua = $&iu_ua"
echo "iu_rb_over_vt = $&iu_rb_over_vt"
echo "ptat_error_pct = $&ptat_error_pct"
echo "vbn = $&vbn_v"
echo "vcm = $&vcm_v"
echo "vcas = $&vcas_v"
echo "vclamp = $&vclamp_v"
echo "idd_ua = $&idd_ua"

* clamp: tail with the bases low, leakage in operation
meas tran tail_low8 avg v(xlow8.tail) from=50u to=60u
meas tran tail_low5 avg v(xlow5.tail) from=50u to=60u
meas tran tail_run8 avg v(xrun8.tail) from=50u to=60u
meas tran tail_run5 avg v(xrun5.tail) from=50u to=60u
meas tran tail_full avg v(sful) from=50u to=60u
meas tran ion8_a avg von8#branch from=50u to=60u
meas tran ilk8_a avg vlk8#branch from=50u to=60u
meas tran ilk5_a avg vlk5#branch from=50u to=60u
meas tran tail_one avg v(sone) from=50u to=60u
let clamp_on_ua = -1e6*ion8_a
let leak8_na = -1e9*ilk8_a
let leak5_na = -1e9*ilk5_a
let tail_margin = tail_run8 - tail_one
echo "tail_low_units_eight = $&tail_low8"
echo "tail_low_units_five = $&tail_low5"
echo "clamp_current_low_ua = $&clamp_on_ua"
echo "tail_forced_full = $&tail_full"
echo "tail_run_units_eight = $&tail_run8"
echo "tail_run_units_five = $&tail_run5"
echo "clamp_leak_eight_na = $&leak8_na"
echo "clamp_leak_five_na = $&leak5_na"
echo "tail_for_leak_one_ua = $&tail_one"
echo "tail_margin_units_eight = $&tail_margin"
.endc
.end
