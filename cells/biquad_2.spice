* low-Q biquad

.subckt biquad_2 inp inn outp outn vcm vbn vclamp t0 t1 t2 ent enlb vdd vss n1p n1n
* input, feedback, damping and forward transconductors
Xgin inp inn n1p n1n cm1 vbn vclamp vdd vss gm_cell units=8 re=3390
Xgfb outn outp n1p n1n cm1 vbn vclamp vdd vss gm_cell units=8 re=3390
Xgq n1n n1p n1p n1n cm1 vbn vclamp vdd vss gm_cell units=5 re=3000
Xgfw n1p n1n outp outn cm2 vbn vclamp vdd vss gm_cell units=5 re=3000

* twins, on in the 2 MHz mode
Xgint inp inn n1p n1n cm1 vbn vclamp ent enlb vdd vss gm_twin units=8 re=3390
Xgfbt outn outp n1p n1n cm1 vbn vclamp ent enlb vdd vss gm_twin units=8 re=3390
Xgqt n1n n1p n1p n1n cm1 vbn vclamp ent enlb vdd vss gm_twin units=5 re=3000
Xgfwt n1p n1n outp outn cm2 vbn vclamp ent enlb vdd vss gm_twin units=5 re=3000

* common-mode loops
Xcm1 n1p n1n vcm vbn cm1 ent enlb vdd vss cmfb_twin
Xcm2 outp outn vcm vbn cm2 ent enlb vdd vss cmfb_twin

* integrating capacitors, Q = sqrt(C1/C2) = 0.5412
Xc1 n1p n1n t0 t1 t2 vss cap_array cfix=8.31p
Xc2 outp outn t0 t1 t2 vss cap_array cfix=28.25p

* wire load estimate, 40 fF per integrating net and 20 fF per bias net, as before the twins
Cw1 n1p vss 40f
Cw2 n1n vss 40f
Cw3 outp vss 40f
Cw4 outn vss 40f
Cw5 cm1 vss 20f
Cw6 cm2 vss 20f
.ends biquad_2
