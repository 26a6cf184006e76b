mbagmc response
* AC response at one trim code, for the trim search and the held-code grid

.param servo_on=0
.param bw_on=0
.param input_dc=0
.param code=3
.param tag=0
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

* supply and trim pins
VDD vdd 0 {vdd}
VT0 pin0 0 {vdd*b0}
VT1 pin1 0 {vdd*b1}
VT2 pin2 0 {vdd*b2}
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 pin2 trim2 1k

* servo pin, low in the default mode
VSV pinsv 0 {vdd*servo_on}
RSV pinsv servo 1k

VBW pinbw 0 {vdd*bw_on}
RBW pinbw bw 1k

* mixer output, 500 ohm per side at 1.50 V, with its own differential DC
VCM cm 0 1.5
VSP sp cm dc {input_dc/2} ac 0.5
VSN sn cm dc {-input_dc/2} ac -0.5
RSP sp inp 500
RSN sn inn 500

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

* ADC sampling capacitance
CLP outp 0 2p
CLN outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 20meg
let mag = abs(v(outp)-v(outn))
wrdata response.txt mag
.endc
.end
