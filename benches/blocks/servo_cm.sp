dc_servo integrator common-mode loop gain with a Tian probe at the bar XRO

.param tv=1 ti=0

* Tian probe for the copy of the cell. The control block copies these two lines into it.
.subckt tian_probe cmg cut
vtian cmg cut dc 0 ac {tv}
itian 0 cmg dc 0 ac {ti}
.ends tian_probe

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supplies, servo on
vdd vdd 0 {vdd}
vcm vcm 0 1.5
ven en 0 {vdd}
venb enb 0 0
vent ent 0 0
venlb enlb 0 {vdd}

* channel outputs: npn followers from vcm with three-unit sinks
xqp vdd vcm senp 0 npn13G2 Nx=1
xqn vdd vcm senn 0 npn13G2 Nx=1
isp senp 0 31u
isn senn 0 31u
csp senp 0 2p
csn senn 0 2p

* n1 nodes held at 1.5 V
vinjp injp 0 1.5
vinjn injn 0 1.5

xdut senp senn injp injn en enb ent enlb vbn vcm vdd 0 dc_servo

.control
set num_threads=1

* Cut the loop in a copy of the cell, because the bar is inside it. The probe goes in series
* between the bar and the load gates, and its current source feeds the gate side. ngspice
* drops quotes, backslashes, braces and text after // from a shell line, so the edits use none.
echo "servo_cm: building the probed copy"
shell cp cells.spice probed_cells.spice
shell cp run.sp probe_lines.txt
shell sed -i -e /^.tian./p -e d probe_lines.txt
shell sed -i -e /^XRO/s/cmg/cut/ -e /^XRO/rprobe_lines.txt probed_cells.spice
shell cp run.sp probed.sp
shell sed -i -e /^.control/Q -e /^.include.cells/s/cells/probed_cells/ probed.sp
source probed.sp

* check that the copy carries the probe
op
let vcut = v(xdut.cut)
let vgate = v(xdut.cmg)
print vcut vgate
let vhigh = v(vdd)
set vh = "$&vhigh"

* run the voltage injection
echo "servo_cm: voltage injection"
ac dec 40 1 1g
let tvv = -v(xdut.cut)/v(xdut.cmg)
set vplot = $curplot

* run the current injection
echo "servo_cm: current injection"
alterparam tv=0
alterparam ti=1
reset
ac dec 40 1 1g
let tii = i(v.xdut.vtian)/(1-i(v.xdut.vtian))
let loop = ({$vplot}.tvv*tii-1)/({$vplot}.tvv+tii+2)
let mag_loop = mag(loop)
let phase_loop = 180/pi*cph(loop)
meas ac fu when mag_loop=1 fall=1
meas ac ph find phase_loop at=fu
let cm_margin_deg = 180 + ph
let cm_crossing_khz = fu/1e3
let cm_gain_db = db(mag_loop[0])
print cm_margin_deg cm_crossing_khz cm_gain_db

* Repeat both injections in the 2 MHz mode, where the twin pair loads the integrator outputs.
echo "servo_cm: 2 MHz mode, voltage injection"
alterparam tv=1
alterparam ti=0
reset
alter vent dc=$vh
alter venlb dc=0
op
let wide_twin_tail = v(xdut.tj)
print wide_twin_tail
ac dec 40 1 1g
let tvv = -v(xdut.cut)/v(xdut.cmg)
set wplot = $curplot

echo "servo_cm: 2 MHz mode, current injection"
alterparam tv=0
alterparam ti=1
reset
alter vent dc=$vh
alter venlb dc=0
ac dec 40 1 1g
let tii = i(v.xdut.vtian)/(1-i(v.xdut.vtian))
let loop = ({$wplot}.tvv*tii-1)/({$wplot}.tvv+tii+2)
let mag_loop = mag(loop)
let phase_loop = 180/pi*cph(loop)
meas ac wide_fu when mag_loop=1 fall=1
meas ac wide_ph find phase_loop at=wide_fu
let wide_cm_margin_deg = 180 + wide_ph
let wide_cm_crossing_khz = wide_fu/1e3
let wide_cm_gain_db = db(mag_loop[0])
print wide_cm_margin_deg wide_cm_crossing_khz wide_cm_gain_db
.endc
.end
