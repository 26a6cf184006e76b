mbagmc noise
* .noise at one trim code, noiseless 500 ohm source

.param servo_on=0
.param bw_on=0
.param code=3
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

* source excluded from the noise, so its resistors are noiseless
VCM cm 0 1.5
VSIG sp cm dc 0 ac 1
RSP sp inp 500 noisy=0
RSN cm inn 500 noisy=0

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

CLP outp 0 2p
CLN outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) VSIG dec 20 100 10meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
