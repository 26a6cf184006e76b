common-mode loop gain at the four integrating nodes, codes 0 and 7

* Break each loop between cmfb_amp and its load gates with a Tian probe: vi in series,
* ii into the gate side. One AC run with vinj and one with iinj give the loop gain.
.param vinj=1 iinj=0

* node with gin, gfb and gq loads, bases of gq and gfw
.subckt node_one vdd ccm=4.2p
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u
vcm vcm 0 1.5
vin inp 0 1.5
vfb fbp 0 1.5
xgin inp inp np nn gate vbn 0 vdd 0 gm_cell units=8 re=3390
xgfb fbp fbp np nn gate vbn 0 vdd 0 gm_cell units=8 re=3390
xgq nn np np nn gate vbn 0 vdd 0 gm_cell units=5 re=3000
xgfw np nn fwp fwn fwg vbn 0 vdd 0 gm_cell units=5 re=3000
vfwp fwp 0 1.5
vfwn fwn 0 1.5
vfwg fwg 0 1.25
xcm np nn vcm vbn amp vdd 0 cmfb_amp
vi gate amp dc 0 ac {vinj}
ii 0 gate dc 0 ac {iinj}
cp np 0 {ccm+40f}
cn nn 0 {ccm+40f}
.nodeset v(np)=1.5 v(nn)=1.5 v(amp)=1.2 v(gate)=1.2
.ends node_one

* node with gfw loads, bases of gfb and the next stage
.subckt node_two vdd ccm=2.45p
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u
vcm vcm 0 1.5
vin inp 0 1.5
xgfw inp inp np nn gate vbn 0 vdd 0 gm_cell units=5 re=3000
xgfb nn np fbp fbn fbg vbn 0 vdd 0 gm_cell units=8 re=3390
xgnx np nn nxp nxn fbg vbn 0 vdd 0 gm_cell units=8 re=3390
vfbp fbp 0 1.5
vfbn fbn 0 1.5
vnxp nxp 0 1.5
vnxn nxn 0 1.5
vfbg fbg 0 1.25
xcm np nn vcm vbn amp vdd 0 cmfb_amp
vi gate amp dc 0 ac {vinj}
ii 0 gate dc 0 ac {iinj}
cp np 0 {ccm+40f}
cn nn 0 {ccm+40f}
.nodeset v(np)=1.5 v(nn)=1.5 v(amp)=1.2 v(gate)=1.2
.ends node_two

vdd vdd 0 {vdd}

* biquad_1 n1, biquad_1 n2, biquad_2 n1, biquad_2 n2 at code 0
x10 vdd node_one ccm=4.2p
x20 vdd node_two ccm=2.45p
x30 vdd node_one ccm=1.74p
x40 vdd node_two ccm=5.9p

* the same nodes at code 7
x17 vdd node_one ccm=27.7p
x27 vdd node_two ccm=16.2p
x37 vdd node_one ccm=11.5p
x47 vdd node_two ccm=39p

* Give every node a 1 TOhm shunt. Without it the operating point fails at -40 C,
* where the HBT self-heating model stalls on a singular collector node.
.option rshunt=1e12
.control
set num_threads=1

* run the voltage injection
echo "cmfb_loop: voltage injection"
ac dec 40 10 1g
let tv_x10 = -v(x10.amp)/v(x10.gate)
let tv_x20 = -v(x20.amp)/v(x20.gate)
let tv_x30 = -v(x30.amp)/v(x30.gate)
let tv_x40 = -v(x40.amp)/v(x40.gate)
let tv_x17 = -v(x17.amp)/v(x17.gate)
let tv_x27 = -v(x27.amp)/v(x27.gate)
let tv_x37 = -v(x37.amp)/v(x37.gate)
let tv_x47 = -v(x47.amp)/v(x47.gate)

* run the current injection
echo "cmfb_loop: current injection"
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 1g

* combine both runs for b1n1 at code 0
let ti_x10 = i(v.x10.vi)/(1-i(v.x10.vi))
let loop_x10 = (ac1.tv_x10*ti_x10-1)/(ac1.tv_x10+ti_x10+2)
let mag_x10 = mag(loop_x10)
let phase_x10 = 180/pi*cph(loop_x10)
meas ac fu_x10 when mag_x10=1 fall=1
meas ac ph_x10 find phase_x10 at=fu_x10
let b1n1_margin_zero = 180 + ph_x10
let b1n1_crossing_mhz_zero = fu_x10/1e6
let b1n1_gain_db_zero = db(mag_x10[0])
print b1n1_margin_zero b1n1_crossing_mhz_zero b1n1_gain_db_zero

* combine both runs for b1n2 at code 0
let ti_x20 = i(v.x20.vi)/(1-i(v.x20.vi))
let loop_x20 = (ac1.tv_x20*ti_x20-1)/(ac1.tv_x20+ti_x20+2)
let mag_x20 = mag(loop_x20)
let phase_x20 = 180/pi*cph(loop_x20)
meas ac fu_x20 when mag_x20=1 fall=1
meas ac ph_x20 find phase_x20 at=fu_x20
let b1n2_margin_zero = 180 + ph_x20
let b1n2_crossing_mhz_zero = fu_x20/1e6
let b1n2_gain_db_zero = db(mag_x20[0])
print b1n2_margin_zero b1n2_crossing_mhz_zero b1n2_gain_db_zero

* combine both runs for b2n1 at code 0
let ti_x30 = i(v.x30.vi)/(1-i(v.x30.vi))
let loop_x30 = (ac1.tv_x30*ti_x30-1)/(ac1.tv_x30+ti_x30+2)
let mag_x30 = mag(loop_x30)
let phase_x30 = 180/pi*cph(loop_x30)
meas ac fu_x30 when mag_x30=1 fall=1
meas ac ph_x30 find phase_x30 at=fu_x30
let b2n1_margin_zero = 180 + ph_x30
let b2n1_crossing_mhz_zero = fu_x30/1e6
let b2n1_gain_db_zero = db(mag_x30[0])
print b2n1_margin_zero b2n1_crossing_mhz_zero b2n1_gain_db_zero

* combine both runs for b2n2 at code 0
let ti_x40 = i(v.x40.vi)/(1-i(v.x40.vi))
let loop_x40 = (ac1.tv_x40*ti_x40-1)/(ac1.tv_x40+ti_x40+2)
let mag_x40 = mag(loop_x40)
let phase_x40 = 180/pi*cph(loop_x40)
meas ac fu_x40 when mag_x40=1 fall=1
meas ac ph_x40 find phase_x40 at=fu_x40
let b2n2_margin_zero = 180 + ph_x40
let b2n2_crossing_mhz_zero = fu_x40/1e6
let b2n2_gain_db_zero = db(mag_x40[0])
print b2n2_margin_zero b2n2_crossing_mhz_zero b2n2_gain_db_zero

* combine both runs for b1n1 at code 7
let ti_x17 = i(v.x17.vi)/(1-i(v.x17.vi))
let loop_x17 = (ac1.tv_x17*ti_x17-1)/(ac1.tv_x17+ti_x17+2)
let mag_x17 = mag(loop_x17)
let phase_x17 = 180/pi*cph(loop_x17)
meas ac fu_x17 when mag_x17=1 fall=1
meas ac ph_x17 find phase_x17 at=fu_x17
let b1n1_margin_seven = 180 + ph_x17
let b1n1_crossing_mhz_seven = fu_x17/1e6
let b1n1_gain_db_seven = db(mag_x17[0])
print b1n1_margin_seven b1n1_crossing_mhz_seven b1n1_gain_db_seven

* combine both runs for b1n2 at code 7
let ti_x27 = i(v.x27.vi)/(1-i(v.x27.vi))
let loop_x27 = (ac1.tv_x27*ti_x27-1)/(ac1.tv_x27+ti_x27+2)
let mag_x27 = mag(loop_x27)
let phase_x27 = 180/pi*cph(loop_x27)
meas ac fu_x27 when mag_x27=1 fall=1
meas ac ph_x27 find phase_x27 at=fu_x27
let b1n2_margin_seven = 180 + ph_x27
let b1n2_crossing_mhz_seven = fu_x27/1e6
let b1n2_gain_db_seven = db(mag_x27[0])
print b1n2_margin_seven b1n2_crossing_mhz_seven b1n2_gain_db_seven

* combine both runs for b2n1 at code 7
let ti_x37 = i(v.x37.vi)/(1-i(v.x37.vi))
let loop_x37 = (ac1.tv_x37*ti_x37-1)/(ac1.tv_x37+ti_x37+2)
let mag_x37 = mag(loop_x37)
let phase_x37 = 180/pi*cph(loop_x37)
meas ac fu_x37 when mag_x37=1 fall=1
meas ac ph_x37 find phase_x37 at=fu_x37
let b2n1_margin_seven = 180 + ph_x37
let b2n1_crossing_mhz_seven = fu_x37/1e6
let b2n1_gain_db_seven = db(mag_x37[0])
print b2n1_margin_seven b2n1_crossing_mhz_seven b2n1_gain_db_seven

* combine both runs for b2n2 at code 7
let ti_x47 = i(v.x47.vi)/(1-i(v.x47.vi))
let loop_x47 = (ac1.tv_x47*ti_x47-1)/(ac1.tv_x47+ti_x47+2)
let mag_x47 = mag(loop_x47)
let phase_x47 = 180/pi*cph(loop_x47)
meas ac fu_x47 when mag_x47=1 fall=1
meas ac ph_x47 find phase_x47 at=fu_x47
let b2n2_margin_seven = 180 + ph_x47
let b2n2_crossing_mhz_seven = fu_x47/1e6
let b2n2_gain_db_seven = db(mag_x47[0])
print b2n2_margin_seven b2n2_crossing_mhz_seven b2n2_gain_db_seven
.endc
.end
