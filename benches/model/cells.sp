mbagmc model cells
* gm_cell and gm_twin of each kind biased by bias_core, outputs held at the common mode

* supply and bias
VDD vdd 0 {vdd}
Xbias vbn vcm vcas vclamp vdd 0 bias_core

* differential input about the bias common mode
VDIF dif 0 dc 0 ac 1
EU8P iu8p vcm dif 0 0.5
EU8N iu8n vcm dif 0 -0.5
EU5P iu5p vcm dif 0 0.5
EU5N iu5n vcm dif 0 -0.5

* D = 6.5 cell of gin and gfb, with its cmfb_amp on held sense nodes
Xunits8 iu8p iu8n ou8p ou8n cmu8 vbn vclamp vdd 0 gm_cell units=8 re=3390
VOU8P ou8p 0 1.5
VOU8N ou8n 0 1.5
Xamp8 su8p su8n vcm vbn cmu8 vdd 0 cmfb_amp
VSU8P su8p 0 1.5
VSU8N su8n 0 1.5

* D = 4 cell of gq and gfw
Xunits5 iu5p iu5n ou5p ou5n cmu5 vbn vclamp vdd 0 gm_cell units=5 re=3000
VOU5P ou5p 0 1.5
VOU5N ou5n 0 1.5
Xamp5 su5p su5n vcm vbn cmu5 vdd 0 cmfb_amp
VSU5P su5p 0 1.5
VSU5N su5n 0 1.5

* On twins of each kind, each with its own cmfb_amp and inputs as the base cells have. They take
* their common mode from a copy of vcm, because the bias core's vcm moved by tens of millivolts
* when it carried their base currents and sense bars as well, and every tail with it.
EVCM vcmw 0 vcm 0 1
EW8P iw8p vcmw dif 0 0.5
EW8N iw8n vcmw dif 0 -0.5
Xtwin8 iw8p iw8n ow8p ow8n cw8 vbn vclamp vdd 0 vdd 0 gm_twin units=8 re=3390
VOW8P ow8p 0 1.5
VOW8N ow8n 0 1.5
Xampw8 sw8p sw8n vcmw vbn cw8 vdd 0 cmfb_amp
VSW8P sw8p 0 1.5
VSW8N sw8n 0 1.5
EW5P iw5p vcmw dif 0 0.5
EW5N iw5n vcmw dif 0 -0.5
Xtwin5 iw5p iw5n ow5p ow5n cw5 vbn vclamp vdd 0 vdd 0 gm_twin units=5 re=3000
VOW5P ow5p 0 1.5
VOW5N ow5n 0 1.5
Xampw5 sw5p sw5n vcmw vbn cw5 vdd 0 cmfb_amp
VSW5P sw5p 0 1.5
VSW5N sw5n 0 1.5

* The same cells fed through inductors that are open at the noise frequencies, so a floating
* current source between the bases sees the input current noise.
LJ8P vcm ju8p 1e6
LJ8N vcm ju8n 1e6
IJ8 ju8n ju8p dc 0 ac 0
Xcurrent8 ju8p ju8n pu8p pu8n cpu8 vbn vclamp vdd 0 gm_cell units=8 re=3390
VPU8P pu8p 0 1.5
VPU8N pu8n 0 1.5
Xcamp8 qu8p qu8n vcm vbn cpu8 vdd 0 cmfb_amp
VQU8P qu8p 0 1.5
VQU8N qu8n 0 1.5
LJ5P vcm ju5p 1e6
LJ5N vcm ju5n 1e6
IJ5 ju5n ju5p dc 0 ac 0
Xcurrent5 ju5p ju5n pu5p pu5n cpu5 vbn vclamp vdd 0 gm_cell units=5 re=3000
VPU5P pu5p 0 1.5
VPU5N pu5n 0 1.5
Xcamp5 qu5p qu5n vcm vbn cpu5 vdd 0 cmfb_amp
VQU5P qu5p 0 1.5
VQU5N qu5n 0 1.5
LJW8P vcmw jw8p 1e6
LJW8N vcmw jw8n 1e6
IJW8 jw8n jw8p dc 0 ac 0
Xcurrentw8 jw8p jw8n pw8p pw8n cpw8 vbn vclamp vdd 0 vdd 0 gm_twin units=8 re=3390
VPW8P pw8p 0 1.5
VPW8N pw8n 0 1.5
Xcampw8 qw8p qw8n vcmw vbn cpw8 vdd 0 cmfb_amp
VQW8P qw8p 0 1.5
VQW8N qw8n 0 1.5
LJW5P vcmw jw5p 1e6
LJW5N vcmw jw5n 1e6
IJW5 jw5n jw5p dc 0 ac 0
Xcurrentw5 jw5p jw5n pw5p pw5n cpw5 vbn vclamp vdd 0 vdd 0 gm_twin units=5 re=3000
VPW5P pw5p 0 1.5
VPW5N pw5n 0 1.5
Xcampw5 qw5p qw5n vcmw vbn cpw5 vdd 0 cmfb_amp
VQW5P qw5p 0 1.5
VQW5N qw5n 0 1.5

* output currents as voltages for the noise runs, 1 V per A
HU8P nu8p 0 VOU8P 1
HU8N nu8n 0 VOU8N 1
HU5P nu5p 0 VOU5P 1
HU5N nu5n 0 VOU5N 1
HP8P mu8p 0 VPU8P 1
HP8N mu8n 0 VPU8N 1
HP5P mu5p 0 VPU5P 1
HP5N mu5n 0 VPU5N 1
HW8P nw8p 0 VOW8P 1
HW8N nw8n 0 VOW8N 1
HW5P nw5p 0 VOW5P 1
HW5N nw5n 0 VOW5N 1
HQ8P mw8p 0 VPW8P 1
HQ8N mw8n 0 VPW8N 1
HQ5P mw5p 0 VPW5P 1
HQ5N mw5n 0 VPW5N 1

* sense resistor replica
VSENSE sense 0 0.1
XSENSE sense 0 0 rhigh w=0.5u l=400u

* capacitor corner from one array at code 0
VCAPP capp 0 dc 1.5 ac 0.5
VCAPN capn 0 dc 1.5 ac -0.5
XCAP capp capn 0 0 0 0 cap_array cfix=20.97p

* emitter resistor replicas near their working drop
VREU8 reu8 0 0.15
XREU8 reu8 0 0 rppd w=4u l={(3390-20)/260*4u}
VREU5 reu5 0 0.15
XREU5 reu5 0 0 rppd w=4u l={(3000-20)/260*4u}

* Tighten reltol well below the header's, so the 1 mV sweep resolves HD3 near -75 dBc.
.option reltol=1e-7 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point: sense resistor and tails
op
let r_sense = 0.1/(-i(vsense))
print r_sense
let re_units8 = 0.15/(-i(vreu8))
let tail_units8 = (v(xunits8.ep)+v(xunits8.en)-2*v(xunits8.tail))/re_units8
print tail_units8
let re_units5 = 0.15/(-i(vreu5))
let tail_units5 = (v(xunits5.ep)+v(xunits5.en)-2*v(xunits5.tail))/re_units5
print tail_units5
let tail_twin8 = (v(xtwin8.ep)+v(xtwin8.en)-2*v(xtwin8.tail))/re_units8
print tail_twin8
let tail_twin5 = (v(xtwin5.ep)+v(xtwin5.en)-2*v(xtwin5.tail))/re_units5
print tail_twin5

* input sweep for G, HD3 and compression
dc vdif -0.5 0.5 1e-3
let i_units8 = (i(vou8p)-i(vou8n))/2
let i_units5 = (i(vou5p)-i(vou5n))/2
let i_twin8 = (i(vow8p)-i(vow8n))/2
let i_twin5 = (i(vow5p)-i(vow5n))/2
wrdata cells_transistor.txt i_units8 i_units5 i_twin8 i_twin5

* one collector stepped for r_out
dc vou8p 1.45 1.55 0.1
let rout_units8 = -0.1/(i(vou8p)[1]-i(vou8p)[0])
print rout_units8
dc vou5p 1.45 1.55 0.1
let rout_units5 = -0.1/(i(vou5p)[1]-i(vou5p)[0])
print rout_units5
dc vow8p 1.45 1.55 0.1
let rout_twin8 = -0.1/(i(vow8p)[1]-i(vow8p)[0])
print rout_twin8
dc vow5p 1.45 1.55 0.1
let rout_twin5 = -0.1/(i(vow5p)[1]-i(vow5p)[0])
print rout_twin5

* input and array capacitance at 1 MHz
ac lin 1 1meg 1meg
let cin_units8 = abs(imag(i(eu8p)))/(0.5*6.283185307e6)
let cin_units5 = abs(imag(i(eu5p)))/(0.5*6.283185307e6)
print cin_units8
print cin_units5
let cin_twin8 = abs(imag(i(ew8p)))/(0.5*6.283185307e6)
let cin_twin5 = abs(imag(i(ew5p)))/(0.5*6.283185307e6)
print cin_twin8
print cin_twin5
let cap_scale = -imag(i(vcapp))/6.283185307e6/20.97e-12
print cap_scale

* output capacitance at 1 MHz
alter vdif acmag=0
alter vou8p acmag=1
alter vou5p acmag=1
alter vow8p acmag=1
alter vow5p acmag=1
ac lin 1 1meg 1meg
let cout_units8 = -imag(i(vou8p))/6.283185307e6
let cout_units5 = -imag(i(vou5p))/6.283185307e6
let cout_twin8 = -imag(i(vow8p))/6.283185307e6
let cout_twin5 = -imag(i(vow5p))/6.283185307e6
print cout_units8
print cout_units5
print cout_twin8
print cout_twin5

* input-referred noise of each kind; the spectrum plot is the one before the integrated one
alter vou8p acmag=0
alter vou5p acmag=0
alter vow8p acmag=0
alter vow5p acmag=0
alter vdif acmag=1
noise v(nu8p,nu8n) vdif dec 10 100 10meg
setplot previous
wrdata noise_units8.txt inoise_spectrum
noise v(nu5p,nu5n) vdif dec 10 100 10meg
setplot previous
wrdata noise_units5.txt inoise_spectrum
noise v(nw8p,nw8n) vdif dec 10 100 10meg
setplot previous
wrdata noise_twin8.txt inoise_spectrum
noise v(nw5p,nw5n) vdif dec 10 100 10meg
setplot previous
wrdata noise_twin5.txt inoise_spectrum

* input current noise of each kind
alter vdif acmag=0
alter ij8 acmag=1
noise v(mu8p,mu8n) ij8 dec 10 100 10meg
setplot previous
wrdata current_units8.txt inoise_spectrum
alter ij8 acmag=0
alter ij5 acmag=1
noise v(mu5p,mu5n) ij5 dec 10 100 10meg
setplot previous
wrdata current_units5.txt inoise_spectrum
alter ij5 acmag=0
alter ijw8 acmag=1
noise v(mw8p,mw8n) ijw8 dec 10 100 10meg
setplot previous
wrdata current_twin8.txt inoise_spectrum
alter ijw8 acmag=0
alter ijw5 acmag=1
noise v(mw5p,mw5n) ijw5 dec 10 100 10meg
setplot previous
wrdata current_twin5.txt inoise_spectrum
.endc
.end
