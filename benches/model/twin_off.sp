mbagmc model off twins
* gm_twin of each kind with bw low, biased by bias_core as in cells.sp

* Keep these cells out of cells.sp: with their switch-isolated nodes held only by rshunt, the
* 1 mV input sweep at reltol 1e-7 there ran into "timestep too small".

* supply and bias
VDD vdd 0 {vdd}
Xbias vbn vcm vcas vclamp vdd 0 bias_core

* D = 6.5 twin, off, inputs at the bias common mode and outputs held at 1.50 V
VIF8P if8p vcm dc 0 ac 0
VIF8N if8n vcm dc 0 ac 0
Xoff8 if8p if8n of8p of8n cf8 vbn vclamp 0 vdd vdd 0 gm_twin units=8 re=3390
VOF8P of8p 0 dc 1.5 ac 0
VOF8N of8n 0 1.5
Xamp8 sf8p sf8n vcm vbn cf8 vdd 0 cmfb_amp
VSF8P sf8p 0 1.5
VSF8N sf8n 0 1.5

* D = 4 twin, off
VIF5P if5p vcm dc 0 ac 0
VIF5N if5n vcm dc 0 ac 0
Xoff5 if5p if5n of5p of5n cf5 vbn vclamp 0 vdd vdd 0 gm_twin units=5 re=3000
VOF5P of5p 0 dc 1.5 ac 0
VOF5N of5n 0 1.5
Xamp5 sf5p sf5n vcm vbn cf5 vdd 0 cmfb_amp
VSF5P sf5p 0 1.5
VSF5N sf5n 0 1.5

.control
set num_threads=1

* one input of each at 1 MHz
alter vif8p acmag=1
alter vif5p acmag=1
ac lin 1 1meg 1meg
let off_in8 = -imag(i(vif8p))/6.283185307e6
let off_in5 = -imag(i(vif5p))/6.283185307e6
print off_in8
print off_in5

* one output of each at 1 MHz
alter vif8p acmag=0
alter vif5p acmag=0
alter vof8p acmag=1
alter vof5p acmag=1
ac lin 1 1meg 1meg
let off_out8 = -imag(i(vof8p))/6.283185307e6
let off_out5 = -imag(i(vof5p))/6.283185307e6
print off_out8
print off_out5
.endc
.end
