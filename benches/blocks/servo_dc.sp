dc_servo operating point, supply current, integrator gain and injector transconductance

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supplies, the cell on its own source
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}
vcm vcm 0 1.5
ven en 0 {vdd}
venb enb 0 0
vent ent 0 0
venlb enlb 0 {vdd}

* channel outputs: npn followers from vcm with three-unit sinks
vdif dif 0 0
bbp bp 0 v = 1.5 + v(dif)/2
bbn bn 0 v = 1.5 - v(dif)/2
xqp vdd bp senp 0 npn13G2 Nx=1
xqn vdd bn senn 0 npn13G2 Nx=1
isp senp 0 31u
isn senn 0 31u
csp senp 0 2p
csn senn 0 2p

* n1 nodes held at 1.5 V
vinjp injp 0 1.5
vinjn injn 0 1.5

xdut senp senn injp injn en enb ent enlb vbn vcm vcell 0 dc_servo

* channel G: a D = 6.5 cell with its outputs held at vcm
vgp gp 0 1.5
vgn gn 0 1.5
xg8 bp bn gop gon gcm vbn 0 vdd 0 gm_cell units=8 re=3390
vgop gop 0 1.5
vgon gon 0 1.5
xa8 gsp gsn vcm vbn gcm vdd 0 cmfb_amp
vgsp gsp 0 1.5
vgsn gsn 0 1.5

* twin of the channel cell on its own held outputs, on in the 2 MHz mode
xt8 bp bn gtp gtn gcm vbn 0 ent enlb vdd 0 gm_twin units=8 re=3390
vgtp gtp 0 1.5
vgtn gtn 0 1.5

* R_i replica
vri ri 0 1
xri ri 0 0 rhigh w=0.5u l=41.16u b=13

.control
set num_threads=1
save all @biu[i]

* run the operating point with the servo on
echo "servo_dc: operating point, on"
op
let iu_ua = 1e6*@biu[i]
let supply_on_ua = -1e6*i(vcell)
let inj_cm_error_ua = 1e6*(i(vinjp)+i(vinjn))/2
let inj_diff_ua = 1e6*(i(vinjp)-i(vinjn))/2
let sen_cm = (v(senp)+v(senn))/2
let q_cm = (v(xdut.qp)+v(xdut.qn))/2
let q_diff = v(xdut.qp)-v(xdut.qn)
let shift_cm = v(xdut.qs)
let x_cm = (v(xdut.x1)+v(xdut.x2))/2
let vbp_v = v(xdut.vbp)
let vda = v(xdut.da)
let vtail = v(xdut.ti)
let vs1 = v(xdut.s1)
let ri_mohm = -1e-6/i(vri)
let vbc_v = v(xdut.vbc)
let comp_drop = v(vcell)-v(xdut.cp)
print iu_ua supply_on_ua inj_cm_error_ua inj_diff_ua sen_cm q_cm q_diff shift_cm x_cm vbp_v vda vtail vs1 ri_mohm
print vbc_v comp_drop v(xdut.sp) v(xdut.tn) v(xdut.cdd) v(xdut.pd) v(xdut.t1)

* run the operating point with the servo off
echo "servo_dc: operating point, off"
let vhigh = v(vdd)
set vh = "$&vhigh"
alter ven dc=0
alter venb dc=$vh
op
let supply_off_ua = -1e6*i(vcell)
let inj_off_na = 1e9*(i(vinjp)+i(vinjn))/2
let q_diff_off = v(xdut.qp)-v(xdut.qn)
print supply_off_ua inj_off_na q_diff_off v(xdut.vbp) v(xdut.qp) v(xdut.ip)

* sweep the input difference with the servo on
echo "servo_dc: input sweep"
alter ven dc=$vh
alter venb dc=0
dc vdif -3m 3m 10u
let qd = v(xdut.qp)-v(xdut.qn)
let idf = (i(vinjp)-i(vinjn))/2
let icm = (i(vinjp)+i(vinjn))/2
let gch = (i(vgop)-i(vgon))/2
let gain_int = deriv(qd)
let gs = deriv(idf)/deriv(qd)

* measure at the zero of the integrator output
meas dc vin_zero when qd=0 cross=1
meas dc qd_top max qd
meas dc qd_bottom min qd
meas dc inj_top max idf
meas dc inj_bottom min idf
meas dc int_gain find gain_int at=vin_zero
meas dc gs_zero find gs at=vin_zero
meas dc inj_at_plus find idf when qd=0.67
meas dc inj_at_minus find idf when qd=-0.67
meas dc icm_at_plus find icm when qd=0.67

* Take G from the two points either side of zero input.
let g_channel = (gch[301]-gch[299])/20u
let g_channel_us = abs(1e6*g_channel)
let gs_us = abs(1e6*gs_zero)
let ratio_gs = gs_us/g_channel_us
let int_gain_db = db(int_gain)
let loop_gain_db = db(int_gain*gs_us/g_channel_us)
let offset_sys_uv = 1e6*vin_zero
let range_plus_ua = -1e6*inj_at_plus
let range_minus_ua = -1e6*inj_at_minus
let inj_max_ua = 1e6*min(abs(inj_top), abs(inj_bottom))
let range_mv = 1e3*min(abs(range_plus_ua), abs(range_minus_ua))/g_channel_us
let range_max_mv = 1e3*inj_max_ua/g_channel_us
let cm_error_plus_ua = 1e6*icm_at_plus
print loop_gain_db int_gain_db gs_us g_channel_us ratio_gs
print range_plus_ua range_minus_ua range_mv inj_max_ua range_max_mv cm_error_plus_ua offset_sys_uv qd_top qd_bottom
set gsone = "$&gs_us"
set rangeone = "$&range_mv"

* switch to the 2 MHz mode, tail first
echo "servo_dc: operating point, on, 2 MHz mode"
alter vent dc=$vh
alter venlb dc=0
op
let wide_supply_on_ua = -1e6*i(vcell)
let wide_inj_cm_error_ua = 1e6*(i(vinjp)+i(vinjn))/2
let wide_q_cm = (v(xdut.qp)+v(xdut.qn))/2
let wide_vtail = v(xdut.ti)
let wide_twin_tail = v(xdut.tj)
let wide_comp_drop = v(vcell)-v(xdut.dp)
let wide_switch_drop_mv = 1e3*(v(vcell)-v(xdut.td))
print wide_supply_on_ua wide_inj_cm_error_ua wide_q_cm wide_vtail wide_twin_tail wide_comp_drop wide_switch_drop_mv

echo "servo_dc: operating point, off, 2 MHz mode"
alter ven dc=0
alter venb dc=$vh
op
let wide_supply_off_ua = -1e6*i(vcell)
let wide_inj_off_na = 1e9*(i(vinjp)+i(vinjn))/2
print wide_supply_off_ua wide_inj_off_na

* sweep the input difference in the 2 MHz mode, G from the cell and its twin
echo "servo_dc: input sweep, 2 MHz mode"
alter ven dc=$vh
alter venb dc=0
dc vdif -3m 3m 10u
let qd = v(xdut.qp)-v(xdut.qn)
let idf = (i(vinjp)-i(vinjn))/2
let icm = (i(vinjp)+i(vinjn))/2
let gch = (i(vgop)-i(vgon)+i(vgtp)-i(vgtn))/2
let gs = deriv(idf)/deriv(qd)
meas dc wide_vin_zero when qd=0 cross=1
meas dc wide_gs_zero find gs at=wide_vin_zero
meas dc wide_inj_top max idf
meas dc wide_inj_bottom min idf
meas dc wide_inj_at_plus find idf when qd=0.67
meas dc wide_inj_at_minus find idf when qd=-0.67
meas dc wide_icm_at_plus find icm when qd=0.67
let g_channel = (gch[301]-gch[299])/20u
let wide_g_channel_us = abs(1e6*g_channel)
let wide_gs_us = abs(1e6*wide_gs_zero)
let wide_ratio_gs = wide_gs_us/wide_g_channel_us
let gs_mode_ratio = wide_gs_us/$gsone
let wide_range_plus_ua = -1e6*wide_inj_at_plus
let wide_range_minus_ua = -1e6*wide_inj_at_minus
let wide_range_mv = 1e3*min(abs(wide_range_plus_ua), abs(wide_range_minus_ua))/wide_g_channel_us
let range_mode_ratio = wide_range_mv/$rangeone
let wide_range_max_mv = 1e3*min(abs(wide_inj_top), abs(wide_inj_bottom))*1e6/wide_g_channel_us
let wide_cm_error_plus_ua = 1e6*wide_icm_at_plus
let wide_offset_sys_uv = 1e6*wide_vin_zero
print wide_gs_us wide_g_channel_us wide_ratio_gs gs_mode_ratio
print wide_range_plus_ua wide_range_minus_ua wide_range_mv range_mode_ratio wide_range_max_mv wide_cm_error_plus_ua wide_offset_sys_uv
.endc
.end
