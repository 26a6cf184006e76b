mbagmc power
* idle supply current after a supply ramp, default trim code driven on the pins
.param servo_on=0
.param bw_on=0

VDD vdd 0 pwl(0 0 10u {vdd})
VT0 pin0 0 pwl(0 0 10u {vdd})
VT1 pin1 0 pwl(0 0 10u {vdd})
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 0 trim2 1k

* servo pin, low in the default mode
VSV pinsv 0 {vdd*servo_on}
RSV pinsv servo 1k

VBW pinbw 0 {vdd*bw_on}
RBW pinbw bw 1k

* mixer output at rest, 500 ohm per side
VCM cm 0 1.5
RSP cm inp 500
RSN cm inn 500

.include cells/biquad_1.spice
.include cells/biquad_2.spice
.include cells/mbagmc.spice

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

CLP outp 0 2p
CLN outn 0 2p

* Start from every node at 0 V, which is the state at 0 V of supply, because the operating
* point there failed its gmin and source stepping in the bias core's npn13G2 at tt.
* noopiter=0 takes back the channel's noopiter for this uic start, as in the start-up bench.
.option method=gear reltol=1e-4 noopiter=0
.control
set num_threads=1
tran 20n 60u 0 50n uic
let power = -i(VDD)*v(vdd)*1000
meas tran supply_mw avg power from=40u to=60u
.endc
.end
