gm_twin capacitance on its outputs and inputs, off and on, against gm_cell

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
vmid mid 0 1.5
xamp sen sen vcm vbn cm vdd 0 cmfb_amp
vsen sen 0 1.5

* Drive one node of each copy with 1 V of AC at 1 MHz and hold the rest at DC. Each measurement
* gets its own copy, so no two AC sources share a cell.
.subckt probe_set vdd vbn vclamp cm mid units=8 re=3390
vop op 0 dc 1.5 ac 1
xop mid mid op mid cm vbn vclamp 0 vdd vdd 0 gm_twin units={units} re={re}
vnp np 0 dc 1.5 ac 1
xnp mid mid np mid cm vbn vclamp vdd 0 vdd 0 gm_twin units={units} re={re}
vcp cp 0 dc 1.5 ac 1
xcp mid mid cp mid cm vbn vclamp vdd 0 gm_cell units={units} re={re}
voi oi 0 dc 1.5 ac 1
xoi oi mid mid mid cm vbn vclamp 0 vdd vdd 0 gm_twin units={units} re={re}
vni ni 0 dc 1.5 ac 1
xni ni mid mid mid cm vbn vclamp vdd 0 vdd 0 gm_twin units={units} re={re}
vci ci 0 dc 1.5 ac 1
xci ci mid mid mid cm vbn vclamp vdd 0 gm_cell units={units} re={re}
.ends probe_set

x8 vdd vbn vclamp cm mid probe_set units=8 re=3390
x5 vdd vbn vclamp cm mid probe_set units=5 re=3000

.option rshunt=1e12
.control
set num_threads=1
echo "twin_cap: AC at 1 MHz"
ac lin 1 1meg 1meg

* convert each source current to capacitance
let w = 2*pi*1e6
let twin8_off_out_ff = -1e15*imag(i(v.x8.vop))/w
let twin8_on_out_ff = -1e15*imag(i(v.x8.vnp))/w
let cell8_out_ff = -1e15*imag(i(v.x8.vcp))/w
let twin8_off_in_ff = -1e15*imag(i(v.x8.voi))/w
let twin8_on_in_ff = -1e15*imag(i(v.x8.vni))/w
let cell8_in_ff = -1e15*imag(i(v.x8.vci))/w
let twin5_off_out_ff = -1e15*imag(i(v.x5.vop))/w
let twin5_on_out_ff = -1e15*imag(i(v.x5.vnp))/w
let cell5_out_ff = -1e15*imag(i(v.x5.vcp))/w
let twin5_off_in_ff = -1e15*imag(i(v.x5.voi))/w
let twin5_on_in_ff = -1e15*imag(i(v.x5.vni))/w
let cell5_in_ff = -1e15*imag(i(v.x5.vci))/w
print twin8_off_out_ff twin8_on_out_ff cell8_out_ff twin8_off_in_ff twin8_on_in_ff cell8_in_ff
print twin5_off_out_ff twin5_on_out_ff cell5_out_ff twin5_off_in_ff twin5_on_in_ff cell5_in_ff
.endc
.end
