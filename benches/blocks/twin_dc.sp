gm_twin transconductance, off-state leakage and load headroom against gm_cell

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* clamp gate: a quarter unit into a clamp-density diode on 0.29 V, as in bias_core
bik vdd vclamp i = 0.25*8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmclamp vclamp vclamp kx 0 sg13_hv_nmos w=2.5u l=1u
vkx kx 0 0.29

* supply, references and the shared load gate line
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vdif dif 0 0
bip inp 0 v = 1.5 + v(dif)/2
bin inn 0 v = 1.5 - v(dif)/2
xamp sen sen vcm vbn cm vdd 0 cmfb_amp
vsen sen 0 1.5

* D = 6.5: cell alone, twin on alone, cell and twin on together, twin off alone
xc8 inp inn c8p c8n cm vbn vclamp vdd 0 gm_cell units=8 re=3390
vc8p c8p 0 dc 1.5
vc8n c8n 0 dc 1.5
xt8 inp inn t8p t8n cm vbn vclamp vdd 0 vdd 0 gm_twin units=8 re=3390
vt8p t8p 0 dc 1.5
vt8n t8n 0 dc 1.5
xpc8 inp inn p8p p8n cm vbn vclamp vdd 0 gm_cell units=8 re=3390
xpt8 inp inn p8p p8n cm vbn vclamp vdd 0 vdd 0 gm_twin units=8 re=3390
vp8p p8p 0 dc 1.5
vp8n p8n 0 dc 1.5
xo8 inp inn o8p o8n cm vbn vclamp 0 vdd vdd 0 gm_twin units=8 re=3390
vo8p o8p 0 dc 1.5
vo8n o8n 0 dc 1.5

* D = 4: the same four
xc5 inp inn c5p c5n cm vbn vclamp vdd 0 gm_cell units=5 re=3000
vc5p c5p 0 dc 1.5
vc5n c5n 0 dc 1.5
xt5 inp inn t5p t5n cm vbn vclamp vdd 0 vdd 0 gm_twin units=5 re=3000
vt5p t5p 0 dc 1.5
vt5n t5n 0 dc 1.5
xpc5 inp inn p5p p5n cm vbn vclamp vdd 0 gm_cell units=5 re=3000
xpt5 inp inn p5p p5n cm vbn vclamp vdd 0 vdd 0 gm_twin units=5 re=3000
vp5p p5p 0 dc 1.5
vp5n p5n 0 dc 1.5
xo5 inp inn o5p o5n cm vbn vclamp 0 vdd vdd 0 gm_twin units=5 re=3000
vo5p o5p 0 dc 1.5
vo5n o5n 0 dc 1.5

.option rshunt=1e12
.control
set num_threads=1

* read the off twins and the on-state bias at rest
echo "twin_dc: operating point"
op
let twin8_leak_outp_na = 1e9*i(vo8p)
let twin8_leak_outn_na = 1e9*i(vo8n)
let twin5_leak_outp_na = 1e9*i(vo5p)
let twin5_leak_outn_na = 1e9*i(vo5n)
let twin8_off_tail_v = v(xo8.tail)
let twin5_off_tail_v = v(xo5.tail)
let twin8_tail_switch_mv = 1e3*(v(xt8.tail)-v(xt8.td))
let twin5_tail_switch_mv = 1e3*(v(xt5.tail)-v(xt5.td))
let cell8_tail_ua = 1e6*(i(vc8p)+i(vc8n))
let twin8_tail_ua = 1e6*(i(vt8p)+i(vt8n))
print twin8_leak_outp_na twin8_leak_outn_na twin5_leak_outp_na twin5_leak_outn_na
print twin8_off_tail_v twin5_off_tail_v twin8_tail_switch_mv twin5_tail_switch_mv
let vbn_v = v(vbn)
let vclamp_v = v(vclamp)
let vcmfb_v = v(cm)
print vbn_v vclamp_v vcmfb_v

* sweep the input by 4 mV and compare the output currents
echo "twin_dc: transconductance"
dc vdif -2m 2m 2m
let cell8_us = 1e6*((i(vc8p)[2]-i(vc8p)[0])-(i(vc8n)[2]-i(vc8n)[0]))/2/4m
let twin8_us = 1e6*((i(vt8p)[2]-i(vt8p)[0])-(i(vt8n)[2]-i(vt8n)[0]))/2/4m
let pair8_us = 1e6*((i(vp8p)[2]-i(vp8p)[0])-(i(vp8n)[2]-i(vp8n)[0]))/2/4m
let off8_us = 1e6*((i(vo8p)[2]-i(vo8p)[0])-(i(vo8n)[2]-i(vo8n)[0]))/2/4m
let cell5_us = 1e6*((i(vc5p)[2]-i(vc5p)[0])-(i(vc5n)[2]-i(vc5n)[0]))/2/4m
let twin5_us = 1e6*((i(vt5p)[2]-i(vt5p)[0])-(i(vt5n)[2]-i(vt5n)[0]))/2/4m
let pair5_us = 1e6*((i(vp5p)[2]-i(vp5p)[0])-(i(vp5n)[2]-i(vp5n)[0]))/2/4m
let off5_us = 1e6*((i(vo5p)[2]-i(vo5p)[0])-(i(vo5n)[2]-i(vo5n)[0]))/2/4m
let twin8_ratio = twin8_us/cell8_us
let pair8_ratio = pair8_us/cell8_us
let twin5_ratio = twin5_us/cell5_us
let pair5_ratio = pair5_us/cell5_us
print cell8_us twin8_us pair8_us off8_us twin8_ratio pair8_ratio
print cell5_us twin5_us pair5_us off5_us twin5_ratio pair5_ratio

* lift the outputs to the crest of the swing and compare the load margins
echo "twin_dc: load headroom at 1.6 V"
alter vdif dc=0
alter vc8p dc=1.6
alter vt8p dc=1.6
alter vc5p dc=1.6
alter vt5p dc=1.6
op
let cell8_load_margin = @n.xc8.xmlp.nsg13_hv_pmos[vds]-@n.xc8.xmlp.nsg13_hv_pmos[vdss]
let twin8_load_margin = @n.xt8.xmlp.nsg13_hv_pmos[vds]-@n.xt8.xmlp.nsg13_hv_pmos[vdss]
let cell5_load_margin = @n.xc5.xmlp.nsg13_hv_pmos[vds]-@n.xc5.xmlp.nsg13_hv_pmos[vdss]
let twin5_load_margin = @n.xt5.xmlp.nsg13_hv_pmos[vds]-@n.xt5.xmlp.nsg13_hv_pmos[vdss]
let twin8_load_switch_mv = 1e3*(v(vdd)-v(xt8.tp))
let twin5_load_switch_mv = 1e3*(v(vdd)-v(xt5.tp))
print cell8_load_margin twin8_load_margin twin8_load_switch_mv
print cell5_load_margin twin5_load_margin twin5_load_switch_mv
.endc
.end
