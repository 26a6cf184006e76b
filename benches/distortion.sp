mbagmc distortion
* 100 kHz tone sized for 200 mVpp differential at the output, one trim code

.param servo_on=0
.param bw_on=0
.param code=3
.param amplitude=0.1
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

* supply ramp and trim pins
VDD vdd 0 pwl(0 0 2u {vdd})
VT0 pin0 0 pwl(0 0 2u {vdd*b0})
VT1 pin1 0 pwl(0 0 2u {vdd*b1})
VT2 pin2 0 pwl(0 0 2u {vdd*b2})
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 pin2 trim2 1k

* servo pin, low in the default mode
VSV pinsv 0 pwl(0 0 2u {vdd*servo_on})
RSV pinsv servo 1k

VBW pinbw 0 pwl(0 0 2u {vdd*bw_on})
RBW pinbw bw 1k

* mixer output, 500 ohm per side at 1.50 V
VCM cm 0 1.5
VSP sp cm sin(0 {amplitude/2} 100k)
VSN sn cm sin(0 {-amplitude/2} 100k)
RSP sp inp 500
RSN sn inn 500

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

CLP outp 0 2p
CLN outn 0 2p

* noopiter=0 takes back the channel's noopiter for this uic start, as in the start-up
* bench, where noopiter stopped the first time point at fast_hot.
.option method=gear reltol=1e-4 noopiter=0
.control
* Start from all nodes at 0 V with the supply, because the operating point at zero
* current stalls in the HBT self-heating model.
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 60u 0 5n uic
let out = v(outp)-v(outn)
linearize out
wrdata distortion.txt out
.endc
.end
