mbagmc offset
* differential output offset at the default code, before any trim
.param servo_on=0
.param bw_on=0

VDD vdd 0 {vdd}
VT0 pin0 0 {vdd}
VT1 pin1 0 {vdd}
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 0 trim2 1k

* servo pin, low in the default mode
VSV pinsv 0 {vdd*servo_on}
RSV pinsv servo 1k

VBW pinbw 0 {vdd*bw_on}
RBW pinbw bw 1k

VCM cm 0 1.5
RSP cm inp 500
RSN cm inn 500

.include cells/biquad_1.spice
.include cells/biquad_2.spice
.include cells/mbagmc.spice

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

CLP outp 0 2p
CLN outn 0 2p

.control
set num_threads=1
op
let output_mv = (v(outp)-v(outn))*1000
print output_mv
.endc
.end
