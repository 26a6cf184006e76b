* DC-offset servo

.subckt dc_servo senp senn injp injn en enb vbn vcm vdd vss

* pmos bias line from a quarter tail unit
XMR rd vbn rs vss sg13_hv_nmos w=2.5u l=2u   ; quarter unit at the density of the injector tail
XRR rs vss vss rppd w=2u l={(240u-3*(2/1.85*2.006u+0.18u))/4} b=3   ; 240 um bent, four times the unit bar
XMRS vbp en rd vss sg13_hv_nmos w=2u l=0.5u
XMPD vbp vbp pd vdd sg13_hv_pmos w=4u l=2u
XRPD vdd pd vss rhigh w=1u l=54u   ; 77 kOhm, 0.2 V at 2.6 uA, so the legs on vbp follow their bars and not the pmos threshold

* Pull vbp to vdd while the servo is off. Every pmos leg of the cell hangs on vbp, so this stops them all.
XMPU vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u

* input resistors and integrating capacitors
XRIP senp ip vss rhigh w=0.5u l=41.16u b=13   ; 585 um bent, 1.9 MOhm
XRIN senn in vss rhigh w=0.5u l=41.16u b=13
XCIP1 qn ip cap_cmim w=57.7u l=57.7u   ; 5 pF, four per side because one PCell stops at 8 pF
XCIP2 qn ip cap_cmim w=57.7u l=57.7u
XCIP3 qn ip cap_cmim w=57.7u l=57.7u
XCIP4 qn ip cap_cmim w=57.7u l=57.7u
XCIN1 qp in cap_cmim w=57.7u l=57.7u
XCIN2 qp in cap_cmim w=57.7u l=57.7u
XCIN3 qp in cap_cmim w=57.7u l=57.7u
XCIN4 qp in cap_cmim w=57.7u l=57.7u

* Short each C_i while the servo is off. The amplifier holds its outputs at the input common
* mode, so C_i carries no DC in operation and enabling starts from zero correction.
XMZP qn enb ip vss sg13_hv_nmos w=1u l=0.5u
XMZN qp enb in vss sg13_hv_nmos w=1u l=0.5u

* first stage
XM1 x1 ip s1 vdd sg13_hv_pmos w=20u l=6u ng=2   ; 120 um2 for about 0.6 mV of pair offset sigma
XM2 x2 in s1 vdd sg13_hv_pmos w=20u l=6u ng=2
XM1T s1 vbp t1 vdd sg13_hv_pmos w=4u l=2u
XR1T vdd t1 vss rhigh w=1u l=54u
XML1 x1 cmg vss vss sg13_hv_nmos w=4u l=20u   ; long and narrow, so the loads add little to the offset
XML2 x2 cmg vss vss sg13_hv_nmos w=4u l=20u

* Hold the internal nodes low while the servo is off. The second-stage gates would otherwise
* pass current through R_i, and the floating nodes stopped the off operating point at slow_cold.
XMXP x1 enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXN x2 enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXD da enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXF fp enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXG fn enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXT ti enb vss vss sg13_hv_nmos w=1u l=0.5u

* second stage with Miller compensation
XMS1 qp x1 vss vss sg13_hv_nmos w=4u l=4u
XMS2 qn x2 vss vss sg13_hv_nmos w=4u l=4u
XMSL1 qp vbp l1 vdd sg13_hv_pmos w=2u l=2u
XRSL1 vdd l1 vss rhigh w=1u l=108u
XMSL2 qn vbp l2 vdd sg13_hv_pmos w=2u l=2u
XRSL2 vdd l2 vss rhigh w=1u l=108u
XCC1 qp z1 cap_cmim w=51.6u l=51.6u   ; 4 pF
XRZ1 z1 x1 vss rhigh w=1u l=42u   ; about 60 kOhm, above 1/gm of the second stage, so the zero is in the left half plane
XCC2 qn z2 cap_cmim w=51.6u l=51.6u
XRZ2 z2 x2 vss rhigh w=1u l=42u

* common-mode sense
XRMP qp qm vss rhigh w=0.5u l=44.52u b=13   ; 630 um bent, 2 MOhm
XRMN qn qm vss rhigh w=0.5u l=44.52u b=13

* Sense the senp/senn common mode. Comparing with the input nodes instead put C_i inside the
* loop, which follow the output above a few hertz and left 6 deg of margin.
XRKP senp sm vss rhigh w=0.5u l=44.52u b=13   ; 2 MOhm, carries no DC
XRKN senn sm vss rhigh w=0.5u l=44.52u b=13

* Hold the output common mode at the sensed one, so C_i carries no DC.
XMA da qm sc vdd sg13_hv_pmos w=1u l=8u   ; long, so the loop crosses well below the pole at da
XMB vss sm sc vdd sg13_hv_pmos w=1u l=8u
XMCT sc vbp ct vdd sg13_hv_pmos w=2u l=2u
XRCT vdd ct vss rhigh w=1u l=108u
XMDA da da vss vss sg13_hv_nmos w=2u l=20u   ; half a first-stage load at half its current

* Drive the load gates through a small bar, so a stability bench can cut the loop in a flat netlist.
XRO da cmg vss rppd w=2u l=1u

* level shift to the injector gates
XMFP vss qp fp fp sg13_hv_pmos w=10u l=8u   ; 80 um2, because its flicker reaches n1 through g_s. Near square, so the shift keeps the injector tail above 0.3 V
XMFPS fp vbp fps vdd sg13_hv_pmos w=2u l=2u
XRFPS vdd fps vss rhigh w=1u l=108u
XMFN vss qn fn fn sg13_hv_pmos w=10u l=8u
XMFNS fn vbp fns vdd sg13_hv_pmos w=2u l=2u
XRFNS vdd fns vss rhigh w=1u l=108u

* injector pair, three tail units
XMIP injp fp sp vss sg13_hv_nmos w=20u l=1u ng=2   ; wide, so its VGS leaves the tail about 0.3 V
XMIN injn fn sn vss sg13_hv_nmos w=20u l=1u ng=2
XRSP sp ti vss rppd w=2u l={(174u-3*(2/1.85*2.006u+0.18u))/4} b=3   ; 174 um bent, 22.6 kOhm. The body effect of the pair scales it by about 1.25, which with 1/gm gives g_s of 15 uS
XRSN sn ti vss rppd w=2u l={(174u-3*(2/1.85*2.006u+0.18u))/4} b=3
XMIS ti en tn vss sg13_hv_nmos w=10u l=0.5u
XMIT tn vbn ts vss sg13_hv_nmos w=30u l=2u ng=3
XRIT ts vss vss rppd w=6u l=60u

* Feed each side half the tail from vbp, so only differential current reaches n1.
XMCP injp vbp cp vdd sg13_hv_pmos w=24u l=2u ng=6   ; six reference units, half the tail
XRCP vdd cp vss rhigh w=1u l=9.36u   ; a sixth of XRPD at its width, 4% long because the reference unit sees more VDS than the tail
XMCN injn vbp cn vdd sg13_hv_pmos w=24u l=2u ng=6
XRCN vdd cn vss rhigh w=1u l=9.36u
.ends dc_servo
