dc_servo with the twin switched by bw_driver while running, closed around the behavioural channel

.param vin_dc=30m
.param g_ch=125u

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supplies, servo on, bw rising at 20 us and falling at 60 us
vdd vdd 0 {vdd}
vcm vcm 0 1.5
ven en 0 {vdd}
venb enb 0 0
vbw bwd 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0)
rbw bwd bw 1k
xbw bw ent entb enl enlb vdd 0 bw_driver

* Stand in for the channel as in servo_loop, with G doubled by ent as the channel twins do.
vind ind 0 dc {vin_dc}
vmp injp n1p 0
vmn injn n1n 0
rcp n1p n1ref 22.7k
rcn n1n n1ref 22.7k
vn1 n1ref 0 1.5
rdiff n1p n1n 2k
cnp n1p 0 10p
cnn n1n 0 10p
bout od 0 v = v(ind) + (i(vmp)-i(vmn))/2/({g_ch}*(1+v(ent)/v(vdd)))
rlp od olp 1.59k
clp olp 0 100p
bbp bp 0 v = 1.5 + v(olp)/2
bbn bn 0 v = 1.5 - v(olp)/2
xqp vdd bp senp 0 npn13G2 Nx=1
xqn vdd bn senn 0 npn13G2 Nx=1
isp senp 0 31u
isn senn 0 31u
csp senp 0 2p
csn senn 0 2p

xdut senp senn injp injn en enb ent enlb vbn vcm vdd 0 dc_servo

.control
set num_threads=1
save senp senn n1p n1n ent enlb xdut.qp xdut.qn xdut.vbc vbn

* run both bw edges with the servo on
echo "servo_edge: transient"
tran 5n 100u
let n1cm = 1e3*((v(n1p)+v(n1n))/2-1.5)
let qcm = (v(xdut.qp)+v(xdut.qn))/2
let outd = 1e3*(v(senp)-v(senn))
let vbnd = 1e3*v(vbn)
meas tran n1_rest find n1cm at=19u
meas tran q_rest find qcm at=19u
meas tran out_rest find outd at=19u
meas tran vbn_rest find vbnd at=19u
meas tran n1_rise_min min n1cm from=20u to=40u
meas tran n1_rise_max max n1cm from=20u to=40u
meas tran n1_fall_min min n1cm from=60u to=100u
meas tran n1_fall_max max n1cm from=60u to=100u
meas tran q_rise_min min qcm from=20u to=40u
meas tran q_fall_max max qcm from=60u to=100u
meas tran out_rise_min min outd from=20u to=60u
meas tran out_rise_max max outd from=20u to=60u
meas tran out_fall_min min outd from=60u to=100u
meas tran out_fall_max max outd from=60u to=100u
meas tran n1_wide find n1cm at=59u
meas tran out_wide find outd at=59u
meas tran out_end find outd at=99u
meas tran n1_end find n1cm at=99u
meas tran vbn_min min vbnd from=20u to=100u
meas tran vbn_max max vbnd from=20u to=100u
let vbn_dip_mv = vbn_min - vbn_rest
let vbn_peak_mv = vbn_max - vbn_rest
let q_rise_dip_mv = 1e3*(q_rise_min - q_rest)
let q_fall_peak_mv = 1e3*(q_fall_max - q_rest)
print n1_rest n1_rise_min n1_rise_max n1_wide n1_fall_min n1_fall_max n1_end
print q_rise_dip_mv q_fall_peak_mv out_rest out_rise_min out_rise_max out_wide out_fall_min out_fall_max out_end vbn_dip_mv vbn_peak_mv
.endc
.end
