* small flat section in the form of an extraction
.subckt biquad_1 inp inn outp outn vcm vbn vclamp t0 t1 t2 vdd vss
XXcm1_XRO xcm1_drive cm1 vss rppd w=2u l=1u
XXcm2_XRO cm2 xcm2_drive vss rppd w=2u l=1u
XXcm1_XRD xcm1_s1 xcm1_s2 vss rhigh w=0.5u l=123u
XXgin_XMLP n1p cm1 xgin_sp vdd sg13_hv_pmos w=640u l=3u ng=16
Cw1 cm1 vss 2f
.ends biquad_1
.subckt cmfb_amp outp outn vcm vbn vcmfb vdd vss
XRO drive vcmfb vss rppd w=2u l=1u
XRD s1 s2 vss rhigh w=0.5u l=123u
.ends cmfb_amp
