dc_servo closed around a behavioural channel: residual offset, n1 common mode, corner and settling

.param vin_dc=30m
.param g_ch=125u r_lp=1.59k

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supplies and mode drive
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}
vcm vcm 0 1.5
ven en 0 dc 0 pwl(0 0 100u 0 101u {vdd})
benb enb 0 v = v(vdd) - v(en)
vent ent 0 0
venlb enlb 0 {vdd}

* Stand in for the channel. Current into n1p adds to the output as I/G, like the gin current
* of a positive input, and the n1 common mode is held by 44 uS a side.
vind ind 0 dc {vin_dc} ac 1
vmp injp n1p 0
vmn injn n1n 0
rcp n1p n1ref 22.7k
rcn n1n n1ref 22.7k
vn1 n1ref 0 1.5
rdiff n1p n1n 2k
bout od 0 v = v(ind) + (i(vmp)-i(vmn))/2/{g_ch}
rlp od olp {r_lp}
clp olp 0 100p
bbp bp 0 v = 1.5 + v(olp)/2
bbn bn 0 v = 1.5 - v(olp)/2
xqp vdd bp senp 0 npn13G2 Nx=1
xqn vdd bn senn 0 npn13G2 Nx=1
isp senp 0 31u
isn senn 0 31u
csp senp 0 2p
csn senn 0 2p

xdut senp senn injp injn en enb ent enlb vbn vcm vcell 0 dc_servo

.control
set num_threads=1
save vdd senp senn n1p n1n en xdut.qp xdut.qn vmp#branch vmn#branch vcell#branch

* hold the servo off, then on, at the operating point
echo "servo_loop: operating point, off"
op
let vhigh = v(vdd)
set vh = "$&vhigh"
let out_off = v(senp)-v(senn)
let n1_off = (v(n1p)+v(n1n))/2
set n1off = "$&n1_off"
set outoff = "$&out_off"
echo "servo_loop: operating point, on"
alter ven dc=$&vhigh
op
let out_on_mv = 1e3*(v(senp)-v(senn))
let n1_on = (v(n1p)+v(n1n))/2
let n1_shift_mv = 1e3*(n1_on - $n1off)
let q_diff = v(xdut.qp)-v(xdut.qn)
let inj_ua = 1e6*(i(vmp)-i(vmn))/2
set outon = "$&out_on_mv"
echo "out_off = $outoff"
print out_on_mv n1_shift_mv q_diff inj_ua

* sweep the input offset with the servo on
echo "servo_loop: input offset sweep"
dc vind -100m 100m 5m
let res_mv = 1e3*(v(senp)-v(senn))
let resid = res_mv
meas dc res_minus_sixty find resid at=-60m
meas dc res_plus_sixty find resid at=60m
meas dc res_minus_eighty find resid at=-80m
meas dc res_plus_eighty find resid at=80m
meas dc res_minus_hundred find resid at=-100m
meas dc res_plus_hundred find resid at=100m

* find the high-pass corner
echo "servo_loop: ac"
ac dec 20 1 1meg
let hmag = mag(v(senp)-v(senn))
meas ac h_pass find hmag at=100k
let hnorm = hmag/h_pass
meas ac f_hp when hnorm=0.70711 cross=1
let passband_db = db(h_pass)
print f_hp passband_db
alter ven dc=0

* enable with the input offset applied
echo "servo_loop: settling after enable"
tran 2u 3.2m
let outd = 1e3*(v(senp)-v(senn))
meas tran out_before find outd at=99u
meas tran out_settled find outd at=3.1m
let settle_error_mv = out_settled - $outon
print out_before out_settled settle_error_mv

* Rerun in the 2 MHz mode with the twin on and a stand-in of twice the G and bandwidth.
echo "servo_loop: 2 MHz mode"
alterparam g_ch=250u
alterparam r_lp=795
reset
alter vent dc=$vh
alter venlb dc=0

* hold the servo off, then on, at the operating point
echo "servo_loop: 2 MHz mode, operating point, off"
op
let wide_out_off = v(senp)-v(senn)
let wide_n1_off = (v(n1p)+v(n1n))/2
set widen1off = "$&wide_n1_off"
set wideoutoff = "$&wide_out_off"
echo "servo_loop: 2 MHz mode, operating point, on"
alter ven dc=$vh
op
let wide_out_on_mv = 1e3*(v(senp)-v(senn))
let wide_n1_on = (v(n1p)+v(n1n))/2
let wide_n1_shift_mv = 1e3*(wide_n1_on - $widen1off)
let wide_q_diff = v(xdut.qp)-v(xdut.qn)
let wide_inj_ua = 1e6*(i(vmp)-i(vmn))/2
set wideouton = "$&wide_out_on_mv"
echo "wide_out_off = $wideoutoff"
print wide_out_on_mv wide_n1_shift_mv wide_q_diff wide_inj_ua

* sweep the input offset with the servo on
echo "servo_loop: 2 MHz mode, input offset sweep"
dc vind -100m 100m 5m
let res_mv = 1e3*(v(senp)-v(senn))
let resid = res_mv
meas dc wide_res_minus_sixty find resid at=-60m
meas dc wide_res_plus_sixty find resid at=60m
meas dc wide_res_minus_eighty find resid at=-80m
meas dc wide_res_plus_eighty find resid at=80m
meas dc wide_res_minus_hundred find resid at=-100m
meas dc wide_res_plus_hundred find resid at=100m

* find the high-pass corner
echo "servo_loop: 2 MHz mode, ac"
ac dec 20 1 1meg
let hmag = mag(v(senp)-v(senn))
meas ac wide_h_pass find hmag at=100k
let hnorm = hmag/wide_h_pass
meas ac wide_f_hp when hnorm=0.70711 cross=1
let wide_passband_db = db(wide_h_pass)
print wide_f_hp wide_passband_db
alter ven dc=0

* enable with the input offset applied
echo "servo_loop: 2 MHz mode, settling after enable"
tran 2u 3.2m
let outd = 1e3*(v(senp)-v(senn))
meas tran wide_out_before find outd at=99u
meas tran wide_out_settled find outd at=3.1m
let wide_settle_error_mv = wide_out_settled - $wideouton
print wide_out_before wide_out_settled wide_settle_error_mv
.endc
.end
