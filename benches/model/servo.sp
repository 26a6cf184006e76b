mbagmc model servo
* dc_servo biased by bias_core, senses driven about the output common mode, n1 held at vcm

* supply, bias and mode
VDD vdd 0 {vdd}
Xbias vbn vcm vcas vclamp vdd 0 bias_core
VEN en 0 {vdd}
VENB enb 0 0

* output common mode from an out_buffer whose bases sit at vcm, as in the channel
Xbuf vcm vcm bp bn vbn vcas vdd 0 out_buffer

* differential sense about that common mode
VDIF dif 0 dc 0 ac 1
ESENP senp bp dif 0 0.5
ESENN senn bn dif 0 -0.5

* n1 nodes held at vcm
EINJP injp 0 vcm 0 1
EINJN injn 0 vcm 0 1

Xservo senp senn injp injn en enb 0 vdd vbn vcm vdd 0 dc_servo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the operating point with the servo on
op
let sense_cm = (v(senp)+v(senn))/2
let integrator_cm = (v(xservo.qp)+v(xservo.qn))/2
let injector_cm_error = (i(einjp)+i(einjn))/2
print sense_cm integrator_cm injector_cm_error

* record the sense current, amplifier input, integrator output and injected current per volt of input
ac dec 10 1m 100k
let input_re = real(-i(esenp))
let input_im = imag(-i(esenp))
let amplifier_re = real(v(xservo.ip)-v(xservo.in))
let amplifier_im = imag(v(xservo.ip)-v(xservo.in))
let integrator_re = real(v(xservo.qp)-v(xservo.qn))
let integrator_im = imag(v(xservo.qp)-v(xservo.qn))
let injected_re = real((i(einjp)-i(einjn))/2)
let injected_im = imag((i(einjp)-i(einjn))/2)
wrdata servo_cell_ac.txt input_re input_im amplifier_re amplifier_im integrator_re integrator_im injected_re injected_im

* sweep the input past the range for the largest injected current
dc vdif -200u 200u 0.5u
let integrator = v(xservo.qp)-v(xservo.qn)
let injected = (i(einjp)-i(einjn))/2
wrdata servo_cell_dc.txt integrator injected
.endc
.end
