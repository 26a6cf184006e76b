mbagmc servo settling
* servo pin rising from the operating point with the servo off, DC at the input

.param bw_on=0
.param code=3
.param input_dc=30m
.param servo_final=0
.param trise=10u
.param tsettle=3m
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

* servo pin rising in 10 ns, or high throughout for the final value
VSV pinsv 0 pwl(0 {vdd*servo_final} {trise} {vdd*servo_final} {trise+10n} {vdd})
RSV pinsv servo 1k

VBW pinbw 0 {vdd*bw_on}
RBW pinbw bw 1k

* mixer output, 500 ohm per side at 1.50 V, with its own differential DC
VCM cm 0 1.5
VSP sp cm {input_dc/2}
VSN sn cm {-input_dc/2}
RSP sp inp 500
RSN sn inn 500

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

CLP outp 0 2p
CLN outn 0 2p

.csparam tend={trise+tsettle}
.csparam tstop={trise+tsettle+20u}

* The run starts from the operating point with the servo off and lets the solver choose its
* steps, because nothing fast moves after the pin edge.
.control
set num_threads=1
alterparam servo_final=1
reset
op
let final_mv = (v(outp)-v(outn))*1000
print final_mv
alterparam servo_final=0
reset
tran 10u $&tstop
meas tran outp_end find v(outp) at=$&tend
meas tran outn_end find v(outn) at=$&tend
meas tran outp_start find v(outp) at=9u
meas tran outn_start find v(outn) at=9u
let settled_mv = (outp_end-outn_end)*1000
let start_mv = (outp_start-outn_start)*1000
print settled_mv
print start_mv
.endc
.end
