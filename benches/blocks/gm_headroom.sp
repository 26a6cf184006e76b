gm_cell load headroom at the crest of the swing

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supply, inputs at rest and the loop reference at vcm + 0.1 V
vdd vdd 0 {vdd}
vin inp 0 1.5
vcm vcm 0 1.6

* D = 6.5 cell, outputs held at 1.6 V by its own loop
xg8 inp inp o8p o8n cm8 vbn 0 vdd 0 gm_cell units=8 re=3390
xa8 o8p o8n vcm vbn cm8 vdd 0 cmfb_amp
.nodeset v(o8p)=1.6 v(o8n)=1.6 v(cm8)=1.4

* D = 4 cell, outputs held at 1.6 V by its own loop
xg5 inp inp o5p o5n cm5 vbn 0 vdd 0 gm_cell units=5 re=3000
xa5 o5p o5n vcm vbn cm5 vdd 0 cmfb_amp
.nodeset v(o5p)=1.6 v(o5n)=1.6 v(cm5)=1.4

.option rshunt=1e12
.control
set num_threads=1
echo "gm_headroom: operating point"
op

* compare each load VDS with its saturation voltage
let out_gin_cm = v(o8p)
let out_gq_cm = v(o5p)
let drop_gin_load = v(vdd)-v(xg8.sp)
let drop_gq_load = v(vdd)-v(xg5.sp)
let vds_gin_load = @n.xg8.xmlp.nsg13_hv_pmos[vds]
let vds_gq_load = @n.xg5.xmlp.nsg13_hv_pmos[vds]
let vdsat_gin_load = @n.xg8.xmlp.nsg13_hv_pmos[vdss]
let vdsat_gq_load = @n.xg5.xmlp.nsg13_hv_pmos[vdss]
let margin_gin_load = vds_gin_load - vdsat_gin_load
let margin_gq_load = vds_gq_load - vdsat_gq_load
print out_gin_cm out_gq_cm drop_gin_load drop_gq_load
print vds_gin_load vdsat_gin_load margin_gin_load
print vds_gq_load vdsat_gq_load margin_gq_load
.endc
.end
