output buffer start-up with a late base
.param tramp=10u

* ramped supply and references
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xcore vbn vcm vcas vclamp vdd 0 bias_core

* vbn load, 62 tail units
xmtail vdd vbn stail 0 sg13_hv_nmos w=620u l=2u ng=62
xrtail stail 0 0 rppd w=124u l=60u

* vcm load, eight error-amplifier gates
xmcm vdd vcm scm 0 sg13_hv_nmos w=80u l=2u ng=8
rcm scm 0 20k

* base follows vcm
ein ein 0 vcm 0 1
rinp ein inp 2k
rinn ein inn 2k
cinp inp 0 20p
cinn inn 0 20p
xrun inp inn outp outn vbn vcas vdd 0 out_buffer
cloadp outp 0 2p
cloadn outn 0 2p

* base held at 0 V, then rising to vcm 20 us after the ramp
vlate late 0 pwl(0 0 {tramp+20u} 0 {tramp+25u} 1)
blate elate 0 v = v(vcm)*v(late)
rlatep elate lip 2k
rlaten elate lin 2k
clatep lip 0 20p
claten lin 0 20p
xlate lip lin lop lon vbn vcas vdd 0 out_buffer
clop lop 0 2p
clon lon 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vcas outp lop xrun.colp xlate.colp

* each ramp: largest VCE over the run, smallest in the last 10 us
* Use 20000 steps, because with 4000 the HBT thermal model hit NaN while the core starts on the 1 ms ramp.
let worst = 0
let least = 10
foreach ramp 100n 10u 1m
  alterparam tramp=$ramp
  reset
  echo "buffer_start: supply ramp $ramp"
  let tr = $ramp
  let tstop = tr + 60u
  let tstep = tstop/20000
  tran $&tstep $&tstop
  let t1 = tstop - 10u
  let vce_run = v(xrun.colp) - v(outp)
  let vce_late = v(xlate.colp) - v(lop)
  meas tran run_max max vce_run
  meas tran late_max max vce_late
  meas tran run_end min vce_run from=$&t1 to=$&tstop
  meas tran late_end min vce_late from=$&t1 to=$&tstop
  echo "ramp $ramp: vce_max run late = $&run_max $&late_max"
  echo "ramp $ramp: vce_end run late = $&run_end $&late_end"
  let worst = max(worst, max(run_max, late_max))
  let least = min(least, min(run_end, late_end))
end
echo "vce_max = $&worst"
echo "vce_settled_min = $&least"
.endc
.end
