mbagmc channel
* power-up, then a 100 kHz tone with a 4 MHz blocker of equal amplitude, one trim code

.param servo_on=0
.param bw_on=0
.param code=3
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

* supply ramp and trim pins
VDD vdd 0 pwl(0 0 10u {vdd})
VT0 pin0 0 pwl(0 0 10u {vdd*b0})
VT1 pin1 0 pwl(0 0 10u {vdd*b1})
VT2 pin2 0 pwl(0 0 10u {vdd*b2})
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 pin2 trim2 1k

* servo pin, low in the default mode
VSV pinsv 0 pwl(0 0 10u {vdd*servo_on})
RSV pinsv servo 1k

VBW pinbw 0 pwl(0 0 10u {vdd*bw_on})
RBW pinbw bw 1k

* mixer output, 500 ohm per side, 200 mVpp differential of each tone
VCM cm 0 1.5
VSP sp cm sin(0 0.05 100k)
VSN sn cm sin(0 -0.05 100k)
VBP bp sp sin(0 0.05 4meg)
VBN bn sn sin(0 -0.05 4meg)
RSP bp inp 500
RSN bn inn 500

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
* saved nodes
tran 5n 100u 0 5n uic
let out = v(outp)-v(outn)
let in = v(inp)-v(inn)
* npn probes
linearize out in
wrdata channel.txt out in
.endc
.end
