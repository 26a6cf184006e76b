output buffer start-up with a late base
.param tramp=10u late=1

* ramped supply and references
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xcore vbn vcm vcas vclamp vdd 0 bias_core
cwire vcas 0 50f

* vbn load, 62 tail units
xmtail vdd vbn stail 0 sg13_hv_nmos w=620u l=2u ng=62
xrtail stail 0 0 rppd w=124u l=60u

* vcm load, eight error-amplifier gates
xmcm vdd vcm scm 0 sg13_hv_nmos w=80u l=2u ng=8
rcm scm 0 20k

* base at vcm, or held at 0 V and rising to vcm 20 us after the ramp
vlate ctl 0 pwl(0 {1-late} {tramp+20u} {1-late} {tramp+25u} 1)
bbase base 0 v = v(vcm)*v(ctl)
rinp base inp 2k
rinn base inn 2k
cinp inp 0 20p
cinn inn 0 20p
xbuf inp inn outp outn vbn vcas vdd 0 out_buffer
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vcas inp outp outn xbuf.colp xbuf.coln

* each case and ramp: largest VCE over the run, smallest in the last 10 us
* Use 20000 steps, because with 4000 the HBT thermal model hit NaN while the core starts on the 1 ms ramp.
let worst = 0
let least = 10
foreach case 0 1
  foreach ramp 100n 10u 1m
    alterparam late=$case
    alterparam tramp=$ramp
    reset
    echo "buffer_start: late base $case, supply ramp $ramp"
    let tr = $ramp
    let tstop = tr + 60u
    let tstep = tstop/20000
    tran $&tstep $&tstop
    let t1 = tstop - 10u
    let vcep = v(xbuf.colp) - v(outp)
    let vcen = v(xbuf.coln) - v(outn)
    meas tran p_max max vcep
    meas tran n_max max vcen
    meas tran p_end min vcep from=$&t1 to=$&tstop
    meas tran n_end min vcen from=$&t1 to=$&tstop
    meas tran base_end avg v(inp) from=$&t1 to=$&tstop
    let case_max = max(p_max, n_max)
    let case_end = min(p_end, n_end)
    echo "late $case ramp $ramp: vce_max $&case_max, vce_end $&case_end, base_end $&base_end"
    let worst = max(worst, case_max)
    let least = min(least, case_end)
  end
end
echo "vce_max = $&worst"
echo "vce_settled_min = $&least"
.endc
.end
