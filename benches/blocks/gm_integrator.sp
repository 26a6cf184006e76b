gm_cell lossy integrator with its common-mode loop

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supply, references and trim code 3
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0

* input tone, 200 mVpp differential, through 500 Ohm per side
vsig sig 0 dc 0 sin(0 0.1 100k)
bsp srcp 0 v = 1.5 + v(sig)/2
bsn srcn 0 v = 1.5 - v(sig)/2
rsp srcp inp 500
rsn srcn inn 500

* node n1 of biquad_1: gin, gfb with its input at rest, gq damping
xgin inp inn n1p n1n cm1 vbn 0 vdd 0 gm_cell units=8 re=3390
xgfb vcm vcm n1p n1n cm1 vbn 0 vdd 0 gm_cell units=8 re=3390
xgq n1n n1p n1p n1n cm1 vbn 0 vdd 0 gm_cell units=5 re=3000
xcm1 n1p n1n vcm vbn cm1 vdd 0 cmfb_amp
xc1 n1p n1n t0 t1 t2 0 cap_array cfix=20.97p
cw1 n1p 0 40f
cw2 n1n 0 40f

* gfw loads n1 with its bases, its outputs held at vcm
xgfw n1p n1n o2p o2n cm2 vbn 0 vdd 0 gm_cell units=5 re=3000
vo2p o2p 0 1.5
vo2n o2n 0 1.5
xcm2 s2p s2n vcm vbn cm2 vdd 0 cmfb_amp
vs2p s2p 0 1.5
vs2n s2n 0 1.5

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(n1p) v(n1n) v(inp) v(inn) v(cm1) vdd#branch
echo "gm_integrator: transient, 100 kHz tone"
tran 5n 80u 0 5n
let vout = v(n1p)-v(n1n)
let vcm_out = (v(n1p)+v(n1n))/2
meas tran out_pp pp vout from=70u to=80u
meas tran cm_out avg vcm_out from=70u to=80u
meas tran vcmfb avg v(cm1) from=70u to=80u
meas tran idd avg vdd#branch from=70u to=80u
let supply_ua = -1e6*idd
print out_pp cm_out vcmfb supply_ua

* Take the harmonics last, because linearize makes a new plot without the measures.
linearize vout
fourier 100k vout
.endc
.end
