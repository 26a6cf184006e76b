output buffer with a 100 kHz tone
.param amp=50m freq=100k

* supplies, the buffer on its own source
vdd vdd 0 pwl(0 0 10u {vdd})
vdb vdb 0 pwl(0 0 10u {vdd})

* references
xcore vbn vcm vcas vclamp vdd 0 bias_core

* tone at vcm from 20 us, through the integrator node impedance
ecm cm 0 vcm 0 1
vsp sp cm sin(0 {amp} {freq} 20u)
vsn cm sn sin(0 {amp} {freq} 20u)
rsp sp inp 2k
rsn sn inn 2k
cinp inp 0 20p
cinn inn 0 20p

* buffer into the ADC sampling capacitance
xbuf inp inn outp outn vbn vcas vdb 0 out_buffer
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear reltol=1e-5
.control
set num_threads=1
save inp inn outp outn vcas vdb#branch vdd#branch xbuf.colp xbuf.coln
echo "buffer_tone: ramp, settle and two tone periods"
tran 10n 60u 0 10n

* VCE, collector and supply current over the last two periods
echo "buffer_tone: measuring"
let vcep = v(xbuf.colp) - v(outp)
let vcen = v(xbuf.coln) - v(outn)
meas tran vcep_min min vcep from=40u to=60u
meas tran vcen_min min vcen from=40u to=60u
meas tran vcep_max max vcep from=40u to=60u
meas tran vcen_max max vcen from=40u to=60u
meas tran colp_avg avg v(xbuf.colp) from=40u to=60u
meas tran outp_avg avg v(outp) from=40u to=60u
meas tran vcas_avg avg v(vcas) from=40u to=60u
meas tran ibuf_a avg vdb#branch from=40u to=60u
meas tran icore_a avg vdd#branch from=40u to=60u
let vce_min = vcep_min
if vcen_min < vce_min
  let vce_min = vcen_min
end
let vce_max = vcep_max
if vcen_max > vce_max
  let vce_max = vcen_max
end
let buffer_ua = -1e6*ibuf_a
let core_ua = -1e6*icore_a
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
echo "colp = $&colp_avg"
echo "outp = $&outp_avg"
echo "vcas = $&vcas_avg"
echo "buffer_ua = $&buffer_ua"
echo "core_ua = $&core_ua"

* fundamental and third harmonic on an even grid over exactly two periods
linearize inp inn outp outn
let npoints = length(time)
echo "buffer_tone: $&npoints points on the even grid"
let t = time[4000,5999] - 40e-6
let w = 2*pi*1e5
let vin = v(inp)[4000,5999] - v(inn)[4000,5999]
let vout = v(outp)[4000,5999] - v(outn)[4000,5999]
let in1c = mean(vin*cos(w*t))
let in1s = mean(vin*sin(w*t))
let out1c = mean(vout*cos(w*t))
let out1s = mean(vout*sin(w*t))
let out3c = mean(vout*cos(3*w*t))
let out3s = mean(vout*sin(3*w*t))
let in3c = mean(vin*cos(3*w*t))
let in3s = mean(vin*sin(3*w*t))
let in1 = sqrt(in1c^2 + in1s^2)
let out1 = sqrt(out1c^2 + out1s^2)
let out3 = sqrt(out3c^2 + out3s^2)
let in3 = sqrt(in3c^2 + in3s^2)
let gain_db = 20*log10(out1/in1)
let hd3_dbc = 20*log10(out3/out1)
let hd3_in_dbc = 20*log10(in3/in1)
let peak_out = 2*out1
echo "out_peak_diff = $&peak_out"
echo "gain_db = $&gain_db"
echo "hd3_dbc = $&hd3_dbc"
echo "hd3_in_dbc = $&hd3_in_dbc"
.endc
.end
