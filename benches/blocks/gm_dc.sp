gm_cell operating point, transconductance and output resistance

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vdif dif 0 0
btemp tk 0 v = temper
bip inp 0 v = 1.5 + v(dif)/2
bin inn 0 v = 1.5 - v(dif)/2

* D = 6.5 cell with outputs held at vcm
xg8 inp inn o8p o8n cm8 vbn 0 vdd 0 gm_cell units=8 re=3390
vo8p o8p 0 dc 1.5
vo8n o8n 0 dc 1.5
xa8 s8p s8n vcm vbn cm8 vdd 0 cmfb_amp
vs8p s8p 0 1.5
vs8n s8n 0 1.5

* D = 4 cell with outputs held at vcm
xg5 inp inn o5p o5n cm5 vbn 0 vdd 0 gm_cell units=5 re=3000
vo5p o5p 0 dc 1.5
vo5n o5n 0 dc 1.5
xa5 s5p s5n vcm vbn cm5 vdd 0 cmfb_amp
vs5p s5p 0 1.5
vs5n s5n 0 1.5

* emitter resistor replicas
vre8 re8 0 1
xre8 re8 0 0 rppd w=4u l={(3390-20)/260*4u}
vre5 re5 0 1
xre5 re5 0 0 rppd w=4u l={(3000-20)/260*4u}

.control
set num_threads=1
echo "gm_dc: operating point"
op
let iu = @biu[i]
let re8_ohm = -1/i(vre8)
let re5_ohm = -1/i(vre5)
let ie8p = (v(xg8.ep)-v(xg8.tail))/re8_ohm
let ie8n = (v(xg8.en)-v(xg8.tail))/re8_ohm
let ie5p = (v(xg5.ep)-v(xg5.tail))/re5_ohm
let ie5n = (v(xg5.en)-v(xg5.tail))/re5_ohm
let iu_ua = 1e6*iu
let vt = 8.617333e-5*(v(tk)+273.15)
let ic8_p = 1e6*ie8p
let ic8_n = 1e6*ie8n
let ic5_p = 1e6*ie5p
let ic5_n = 1e6*ie5n
let vtail8 = v(xg8.tail)
let vtail5 = v(xg5.tail)
let vcmfb8 = v(cm8)
let vcmfb5 = v(cm5)
let iload_err8_ua = 1e6*(i(vo8p)+i(vo8n))/2
let iload_err5_ua = 1e6*(i(vo5p)+i(vo5n))/2
let inv_gm8_vt = vt/ie8p
let inv_gm5_vt = vt/ie5p
let vce8 = 1.5 - v(xg8.ep)
let vce5 = 1.5 - v(xg5.ep)
let vbn_v = v(vbn)
print inv_gm8_vt inv_gm5_vt vce8 vce5 vbn_v
print iu_ua ic8_p ic8_n ic5_p ic5_n vtail8 vtail5 vcmfb8 vcmfb5 iload_err8_ua iload_err5_ua re8_ohm re5_ohm
let supply_ua = -1e6*i(vdd)
print supply_ua

echo "gm_dc: transconductance"
dc vdif -2m 2m 2m
let dip8 = i(vo8p)[2]-i(vo8p)[0]
let din8 = i(vo8n)[2]-i(vo8n)[0]
let g8_us = 1e6*(dip8-din8)/2/4m
let dip5 = i(vo5p)[2]-i(vo5p)[0]
let din5 = i(vo5n)[2]-i(vo5n)[0]
let g5_us = 1e6*(dip5-din5)/2/4m
let rd8_ohm = 1/(2*g8_us*1e-6)
let rd5_ohm = 1/(2*g5_us*1e-6)
let inv_gm8 = rd8_ohm + 1/i(vre8)[0]
let inv_gm5 = rd5_ohm + 1/i(vre5)[0]
print g8_us g5_us rd8_ohm rd5_ohm inv_gm8 inv_gm5

echo "gm_dc: output resistance"
alter vdif dc=0
dc vo8p 1.45 1.55 0.1
let rout8_mohm = -1e-6*0.1/(i(vo8p)[1]-i(vo8p)[0])
print rout8_mohm
dc vo5p 1.45 1.55 0.1
let rout5_mohm = -1e-6*0.1/(i(vo5p)[1]-i(vo5p)[0])
print rout5_mohm
.endc
.end
