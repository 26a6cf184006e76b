mbagmc section
* biquad_1 alone at code 3: Q from the response where its phase has turned by 90 degrees

.include cells/bias_core.spice
.include cells/trim_driver.spice
.include cells/gm_cell.spice

* supply and trim pins at code 3
VDD vdd 0 {vdd}
VT0 pin0 0 {vdd}
VT1 pin1 0 {vdd}
RT0 pin0 trim0 1k
RT1 pin1 trim1 1k
RT2 0 trim2 1k

* twins off, the 1 MHz mode
VENLB pinlb 0 {vdd}
RENLB pinlb enlb 1k
RENT 0 ent 1k

* bias and trim drive from their schematics
Xbias vbn vcm vcas vclamp vdd 0 bias_core
Xtrim trim0 trim1 trim2 t0 t1 t2 vdd 0 trim_driver

* mixer output, 500 ohm per side at 1.50 V
VCM cm 0 1.5
VSP sp cm dc 0 ac 0.5
VSN sn cm dc 0 ac -0.5
RSP sp inp 500
RSN sn inn 500

XDUT inp inn outp outn vcm vbn vclamp t0 t1 t2 ent enlb vdd 0 biquad_1

* Give every node 1 TOhm to ground. The off twins leave nodes between two open switches
* (tp, tn, ub) that only leakage defines, and without a path the operating point fell back
* to a transient at tt and failed at slow_cold.
.option rshunt=1e12

* biquad_2's input cell as the load, its collectors held at the common mode and its loads off
VLOAD lcm 0 1.5
XLOAD outp outn lcm lcm vdd vbn vclamp vdd 0 gm_cell units=8 re=3390

.control
set num_threads=1
ac dec 200 1k 10meg
let h = (v(outp)-v(outn))/(v(sp)-v(sn))
let mag = abs(h)
let turn = (cph(h)-cph(h)[0])*180/pi
meas ac dc_gain find mag at=1k
meas ac f_turn when turn=-90
meas ac peak_gain find mag when turn=-90
let q = peak_gain/dc_gain
print q
.endc
.end
