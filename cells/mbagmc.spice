* mbagmc channel

.subckt mbagmc inp inn outp outn trim0 trim1 trim2 servo bw vdd vss
Xbias vbn vcm vcas vclamp vdd vss bias_core
Xtrim trim0 trim1 trim2 t0 t1 t2 vdd vss trim_driver
Xmode servo en enb vdd vss mode_driver
Xbw bw ent entb enl enlb vdd vss bw_driver

* high-Q section first, so its noise peak is filtered by the low-Q section
Xb1 inp inn m1p m1n vcm vbn vclamp t0 t1 t2 ent enlb vdd vss biquad_1
Xb2 m1p m1n m2p m2n vcm vbn vclamp t0 t1 t2 ent enlb vdd vss injp injn biquad_2
Xbuf m2p m2n outp outn vbn vcas vdd vss out_buffer

* offset servo from the output pins into the n1 nodes of biquad_2
Xservo outp outn injp injn en enb ent enlb vbn vcm vdd vss dc_servo

* wire load estimate for the long bias and trim nets
Cw1 vbn vss 200f
Cw2 vcm vss 100f
Cw3 vcas vss 50f
Cw9 vclamp vss 100f
Cw4 t0 vss 100f
Cw5 t1 vss 100f
Cw6 t2 vss 100f
Cw7 m1p vss 50f
Cw8 m1n vss 50f

* wire load estimate for the servo nets
Cw10 en vss 50f
Cw11 enb vss 50f
Cw12 injp vss 30f
Cw13 injn vss 30f

* wire load estimate for the bandwidth enables, which reach every twin
Cw14 ent vss 150f
Cw15 enlb vss 150f
.ends mbagmc
