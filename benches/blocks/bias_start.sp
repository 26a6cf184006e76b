bias core start-up from supply ramps
.param tramp=10u

* ramped supply and core
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xcore vbn vcm vcas vclamp vdd 0 bias_core

* vbn load, 62 tail units
xmtail vdd vbn stail 0 sg13_hv_nmos w=620u l=2u ng=62
xrtail stail 0 0 rppd w=124u l=60u

* vcm load, eight error-amplifier gates
xmcm vdd vcm scm 0 sg13_hv_nmos w=80u l=2u ng=8
rcm scm 0 20k

* vcas load, the output followers fed at vcm
ein ein 0 vcm 0 1
rinp ein inp 2k
rinn ein inn 2k
cinp inp 0 20p
cinn inn 0 20p
xbuf inp inn outp outn vbn vcas vdd 0 out_buffer
cloadp outp 0 2p
cloadn outn 0 2p

* reference copy started from an initial condition at full supply
vdr vdr 0 {vdd}
xref vbr vcmr vcasr vclampr vdr 0 bias_core
xmtailr vdr vbr stailr 0 sg13_hv_nmos w=620u l=2u ng=62
xrtailr stailr 0 0 rppd w=124u l=60u
xmcmr vdr vcmr scmr 0 sg13_hv_nmos w=80u l=2u ng=8
rcmr scmr 0 20k
.ic v(xref.pb)=1.4 v(vbr)=0.9

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vbn vcas vcm outp xcore.rb_hi xcore.rb_lo xcore.qb xcore.q8c xcore.mt xbuf.colp xbuf.coln outn xref.rb_hi xref.rb_lo

* run each ramp, then compare the settled core current with the reference copy
* Use 20000 steps, because with 4000 the HBT thermal model hit NaN while the core starts on the 1 ms ramp.
let core_worst = 0
let follower_worst = 0
let ratio_low = 10
foreach ramp 100n 10u 1m
  echo "bias_start: supply ramp $ramp"
  alterparam tramp=$ramp
  reset
  let tr = $ramp
  let tstop = tr + 60u
  let tstep = tstop/20000
  tran $&tstep $&tstop
  let t1 = tstop - 10u
  let drop = v(xcore.rb_hi) - v(xcore.rb_lo)
  let dropr = v(xref.rb_hi) - v(xref.rb_lo)
  meas tran drop_end avg drop from=$&t1 to=$&tstop
  meas tran dropr_end avg dropr from=$&t1 to=$&tstop
  let vce_q8 = v(xcore.q8c) - v(xcore.rb_hi)
  let vce_q1 = v(xcore.qb) - v(xcore.rb_lo)
  let vce_qm = v(xcore.mt)
  let vce_fp = v(xbuf.colp) - v(outp)
  let vce_fn = v(xbuf.coln) - v(outn)
  meas tran vce_q8_max max vce_q8
  meas tran vce_q1_max max vce_q1
  meas tran vce_qm_max max vce_qm
  meas tran vce_fp_max max vce_fp
  meas tran vce_fn_max max vce_fn
  meas tran vcas_end avg v(vcas) from=$&t1 to=$&tstop
  let ratio = drop_end/dropr_end
  echo "ramp $ramp: start_ratio = $&ratio"
  echo "ramp $ramp: vce_core_max = $&vce_q8_max $&vce_q1_max $&vce_qm_max"
  echo "ramp $ramp: vce_follower_max = $&vce_fp_max $&vce_fn_max"
  let core_worst = max(core_worst, max(vce_q8_max, max(vce_q1_max, vce_qm_max)))
  let follower_worst = max(follower_worst, max(vce_fp_max, vce_fn_max))
  let ratio_low = min(ratio_low, ratio)
end
echo "vce_core_max = $&core_worst"
echo "vce_follower_max = $&follower_worst"
echo "start_ratio_min = $&ratio_low"
.endc
.end
