dc_servo twin injector current into n1 in every state of en, ent and enlb

* Probe lines for the copy of the cell. The control block copies the two lines into it.
.subckt twin_probe injp injn tjp tjn
vtwinp injp tjp 0
vtwinn injn tjn 0
.ends twin_probe

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supplies, servo on in the 1 MHz mode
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

* n1 nodes held together, at 1.5 V unless swept
vinjp injp 0 dc 1.5 ac 1
vinjn injn injp 0

xdut senp senn injp injn en enb ent enlb vbn vcm vdd 0 dc_servo

.control
set num_threads=1

* Split the twin drains from injp and injn in a copy of the cell, through two zero-volt sources.
* ngspice drops quotes, backslashes and braces from a shell line, so the edits use none.
echo "servo_twin: building the split copy"
shell cp cells.spice split_cells.spice
shell cp run.sp probe_lines.txt
shell sed -i -e /^vtwin/p -e d probe_lines.txt
shell sed -i -e /^XMJP/s/injp/tjp/ -e /^XMDP/s/injp/tjp/ -e /^XMJN/s/injn/tjn/ -e /^XMDN/s/injn/tjn/ split_cells.spice
shell sed -i -e /^XMDN/rprobe_lines.txt split_cells.spice
shell cp run.sp split.sp
shell sed -i -e /^.control/Q -e /^.include.cells/s/cells/split_cells/ split.sp
source split.sp

* measure the off twin with the servo on in the 1 MHz mode
echo "servo_twin: 1 MHz mode, servo on"
op
let vhigh = v(vdd)
set vh = "$&vhigh"
let off_on_p_na = -1e9*i(v.xdut.vtwinp)
let off_on_n_na = -1e9*i(v.xdut.vtwinn)
let main_cm_ua = 1e6*(i(vinjp)+i(v.xdut.vtwinp)+i(v.xdut.vtwinn))/2
let twin_gate_cm = (v(xdut.qp)+v(xdut.qn))/2
let off_tail = v(xdut.tj)
print off_on_p_na off_on_n_na main_cm_ua twin_gate_cm off_tail

* measure the capacitance that the off twin puts on each n1 node
ac lin 1 1meg 1meg
let off_cap_ff = 1e15*imag(i(v.xdut.vtwinp))/(2*pi*1e6)
print off_cap_ff

* sweep n1 over the range that the channel can put it in
echo "servo_twin: 1 MHz mode, servo on, n1 sweep"
dc vinjp 1.2 1.8 0.1
let leak = -1e9*i(v.xdut.vtwinp)
meas dc off_on_max_na max leak
meas dc off_on_min_na min leak

* measure the off twin with the servo off in the 1 MHz mode
echo "servo_twin: 1 MHz mode, servo off"
alter ven dc=0
alter venb dc=$vh
op
let off_off_p_na = -1e9*i(v.xdut.vtwinp)
let off_off_n_na = -1e9*i(v.xdut.vtwinn)
print off_off_p_na off_off_n_na

* measure the off twin with the servo off in the 2 MHz mode
echo "servo_twin: 2 MHz mode, servo off"
alter vent dc=$vh
alter venlb dc=0
op
let wide_off_p_na = -1e9*i(v.xdut.vtwinp)
let wide_off_n_na = -1e9*i(v.xdut.vtwinn)
print wide_off_p_na wide_off_n_na

* measure the on twin, its sources against its own tail
echo "servo_twin: 2 MHz mode, servo on"
alter ven dc=$vh
alter venb dc=0
op
let twin_cm_ua = -1e6*(i(v.xdut.vtwinp)+i(v.xdut.vtwinn))/2
let main_wide_cm_ua = 1e6*(i(vinjp)+i(v.xdut.vtwinp)+i(v.xdut.vtwinn))/2
print twin_cm_ua main_wide_cm_ua
ac lin 1 1meg 1meg
let on_cap_ff = 1e15*imag(i(v.xdut.vtwinp))/(2*pi*1e6)
print on_cap_ff

* hold the edge gap, twin tail on and its sources off
echo "servo_twin: edge gap"
alter venlb dc=$vh
op
let gap_cm_ua = -1e6*(i(v.xdut.vtwinp)+i(v.xdut.vtwinn))/2
print gap_cm_ua
.endc
.end
