* flat section with wiring capacitors in the form of an extraction
.subckt biquad_1 inp inn outp outn vcm vbn vclamp t0 t1 t2 vdd vss
XXgin_XQP n1n inp xgin_ep vss npn13g2 nx=1
Cw0 n1p vss 3e-13
Cw1 n1n vss 2.5e-13
Cw2 n1p n1n 1e-13
Cw3 n1p cm1 2e-14
Cw4 cm1 n1n 30f
Cw5 outp outn 5e-14
Cw6 outp vss 1e-13
Cw7 outn vss 1.2e-13
.ends biquad_1
