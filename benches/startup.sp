mbagmc startup
* supply ramp with the input common mode rising before or after it, then the input falling to 0 V

.param servo_on=0
.param bw_on=0
.param bw_after=-1
.param tbw=1
.param servo_rise=0
.param tservo=1
.param code=0
.param tramp=10u
.param tsupply=2u
.param tinput=0
.param vin=1.5
.param tdrop=50u
.param tstop=70u
.param points=4000
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

* supply ramp and trim pins
VDD vdd 0 pwl(0 0 {tsupply} 0 {tsupply+tramp} {vdd})
VT0 pin0 0 pwl(0 0 {tsupply} 0 {tsupply+tramp} {vdd*b0})
VT1 pin1 0 pwl(0 0 {tsupply} 0 {tsupply+tramp} {vdd*b1})
VT2 pin2 0 pwl(0 0 {tsupply} 0 {tsupply+tramp} {vdd*b2})
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 pin2 trim2 1k

* servo pin, high with the supply or rising at tservo, low in the default mode
VSV pinsv 0 pwl(0 0 {tsupply} 0 {tsupply+tramp} {vdd*servo_on} {tservo} {vdd*servo_on} {tservo+10n} {vdd*max(servo_on,servo_rise)})
RSV pinsv servo 1k

VBW pinbw 0 pwl(0 0 {tsupply} 0 {tsupply+tramp} {vdd*bw_on} {tbw} {vdd*bw_on} {tbw+10n} {vdd*(bw_after < 0 ? bw_on : bw_after)})
RBW pinbw bw 1k

* mixer output common mode, 500 ohm per side, rising in 1 us to vin and falling in 10 ns
* (vin=0 holds the mixer output at 0 V throughout, as a mixer not yet powered)
VCM cm 0 pwl(0 0 {tinput} 0 {tinput+1u} {vin} {tdrop} {vin} {tdrop+10n} 0)
RSP cm inp 500
RSN cm inn 500

XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc

CLP outp 0 2p
CLN outn 0 2p

* reference core at full supply, started from an initial condition
VREF vref 0 {vdd}
XREF rvbn rvcm rvcas rvclamp vref 0 bias_core
.ic v(xref.pb)={vdd-1.1} v(rvbn)=0.9

.csparam tstop={tstop}
.csparam tdrop={tdrop}
.csparam points={points}

* Relax reltol to the ngspice default and abstol to 100 pA. At tighter tolerances the
* HBT self-heating model stalls while the bias core relaxes at 0.88 V of supply on the
* 1 ms ramp, and just after the 100 ns ramp at fast_hot.
* noopiter=0 takes back the channel's noopiter for this uic start. With noopiter, every run
* of startup_fast and startup_wide at fast_hot stopped at the first time point ("Timestep too
* small; initial timepoint" in the bias core).
* rshunt=1e12 takes back the channel's 1 GOhm on every node, which a start from uic does not
* need. The kit's MOS models have an internal gate node, so 1 GOhm draws 1.4 nA from each
* finger's gate. The drawn section has 168 load fingers on biquad_1's n1 gate line and the amplifier
* has to source their 0.24 uA, which held n1 about 100 mV above vcm at fast_hot.
.option method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16 noopiter=0 rshunt=1e12

* Start every run with uic, so all nodes begin at 0 V with the supply.
.control
set num_threads=1
* saved nodes
let tstep = tstop/points
let settled = tdrop - 10u
tran $&tstep $&tstop 0 $&tstep uic
let core = v(xdut.xbias.rb_hi)-v(xdut.xbias.rb_lo)
let reference = v(xref.rb_hi)-v(xref.rb_lo)
meas tran core_end avg core from=$&settled to=$&tdrop
meas tran reference_end avg reference from=$&settled to=$&tdrop
let current_ratio = core_end/reference_end
print current_ratio
* npn probes
.endc
.end
