dc_servo noise at the channel output, alone, with the rhigh thermal check

.param g_ch=125u

* bias: PTAT unit current into a diode-connected tail unit
vrep rep 0 1
xrep rep 0 0 rppd w=2u l=40u
biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))
xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u
xrbias sbias 0 0 rppd w=2u l=60u

* supplies, servo on
vdd vdd 0 {vdd}
vcm vcm 0 1.5
ven en 0 {vdd}
venb enb 0 0
vent ent 0 0
venlb enlb 0 {vdd}

* noiseless channel outputs
vsenp senp 0 dc 0.75 ac 1
vsenn senn 0 dc 0.75

* Convert the injected difference current to the channel output, I/G.
vinjp injp 0 1.5
vinjn injn 0 1.5
hop out mid vinjp {0.5/g_ch}
hon mid 0 vinjn {-0.5/g_ch}

xdut senp senn injp injn en enb ent enlb vbn vcm vdd 0 dc_servo

* R_i replicas: one biased for its value, one fed by an AC current for its own noise
vri ri 0 1
xri ri 0 0 rhigh w=0.5u l=41.16u b=13
iriac 0 rn dc 0 ac 1
xrn rn 0 0 rhigh w=0.5u l=41.16u b=13

.control
set num_threads=1
op
let ri_ohm = -1/i(vri)
let kt4 = 4*1.380649e-23*(@biu[temp]+273.15)
set riohm = "$&ri_ohm"
set fourkt = "$&kt4"
let vhigh = v(vdd)
set vh = "$&vhigh"

* find the transfer from senp to the output
echo "servo_noise: transfer"
ac dec 1 100 100k
let hmag = mag(v(out))
let h100 = hmag[0]
let h10k = hmag[2]
set hlow = "$&h100"
set hmid = "$&h10k"

* run the noise of the cell at the channel output
echo "servo_noise: cell noise"
noise v(out) vsenp dec 1 100 100k
setplot noise1
let out_100_nv = 1e9*onoise_spectrum[0]
let out_10k_nv = 1e9*onoise_spectrum[2]
let ri_100_nv = 1e9*sqrt(2*$fourkt*$riohm)*$hlow
let ri_10k_nv = 1e9*sqrt(2*$fourkt*$riohm)*$hmid
let ri_share_low = (ri_100_nv/out_100_nv)^2
let other_10k_nv = sqrt(out_10k_nv^2-ri_10k_nv^2)
print out_100_nv ri_100_nv ri_share_low out_10k_nv ri_10k_nv other_10k_nv

* Run the noise of the lone replica, whose node noise must be 4kTR.
echo "servo_noise: rhigh replica"
noise v(rn) iriac dec 1 1k 10k
setplot noise3
let ri_thermal_ratio = onoise_spectrum[0]^2/($fourkt*$riohm)
print ri_thermal_ratio

* Repeat the cell noise in the 2 MHz mode, with the twin on and twice the channel G.
echo "servo_noise: 2 MHz mode, cell noise"
alterparam g_ch=250u
reset
alter vent dc=$vh
alter venlb dc=0
ac dec 1 100 100k
let hmag = mag(v(out))
let h10k = hmag[2]
set widemid = "$&h10k"
noise v(out) vsenp dec 1 100 100k
setplot noise5
let wide_out_100_nv = 1e9*onoise_spectrum[0]
let wide_out_10k_nv = 1e9*onoise_spectrum[2]
let wide_ri_10k_nv = 1e9*sqrt(2*$fourkt*$riohm)*$widemid
let wide_other_10k_nv = sqrt(wide_out_10k_nv^2-wide_ri_10k_nv^2)
print wide_out_100_nv wide_out_10k_nv wide_ri_10k_nv wide_other_10k_nv
.endc
.end
