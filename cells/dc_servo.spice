* DC-offset servo

.subckt dc_servo senp senn injp injn en enb ent enlb vbn vcm vdd vss

* pmos bias line from a quarter tail unit
XMR rd vbn rs vss sg13_hv_nmos w=2.5u l=2u   ; quarter unit at the density of the injector tail
XRR rs vss vss rppd w=2u l={(240u-3*(2/1.85*2.006u+0.18u))/4} b=3   ; 240 um bent, four times the unit bar
XMRS vbp en rd vss sg13_hv_nmos w=2u l=0.5u
XMPD vbp vbp pd vdd sg13_hv_pmos w=4u l=2u
XRPD vdd pd vss rhigh w=1u l=54u   ; 77 kOhm, 0.2 V at 2.6 uA, so the legs on vbp follow their bars and not the pmos threshold

* Take the bias of the complementary sources from a replica of one injector side, gated by the
* injector gates' common mode, so the sources carry current only while the pair can. An
* independent bias fed n1 about 22 uA with the pair still off during start-up, which lifted n1
* of biquad_2 to 1.79 V and gave gfb 1.505 V of VCE at slow_cold. The replica has a tail of its
* own, because on the injector's tail node it opened a second path in the common-mode loop.
XMCR cd qm cr vss sg13_hv_nmos w=3.33u l=2u   ; a twelfth of one pair side at its gate common mode
XRCR cr tr vss rppd w=2u l={(1968u-15*(2/1.85*2.006u+0.18u))/16} b=15   ; 1968 um bent, twelve times XRSP
XMRT tr vbn trs vss sg13_hv_nmos w=1.25u l=2u   ; an eighth of a tail unit, a twelfth of the current of one pair side
XRRT trs vss vss rppd w=2u l={(480u-7*(2/1.85*2.006u+0.18u))/8} b=7   ; 480 um bent, eight times the unit bar
XMCS vbc en cd vss sg13_hv_nmos w=2u l=0.5u
XMCD vbc vbc cdd vdd sg13_hv_pmos w=2u l=4u
XRCD vdd cdd vss rhigh w=2u l={(447u-11*(2/1.85*1.96u+0.18u))/12} b=11   ; 310 kOhm, 0.4 V at 1.3 uA, twice the drop of vbp to halve the current noise of the sources
XMCU vbc en vdd vdd sg13_hv_pmos w=1u l=0.5u

* Pull vbp to vdd while the servo is off. Every pmos leg of the cell hangs on vbp, so this stops them all.
XMPU vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u

* input resistors and integrating capacitors
XRIP senp ip vss rhigh w=0.5u l=41.16u b=13   ; 585 um bent, 1.9 MOhm
XRIN senn in vss rhigh w=0.5u l=41.16u b=13
XCIP1 qn ip cap_cmim w=57.7u l=57.7u   ; 5 pF, five per side because one PCell stops at 8 pF
XCIP2 qn ip cap_cmim w=57.7u l=57.7u
XCIP3 qn ip cap_cmim w=57.7u l=57.7u
XCIP4 qn ip cap_cmim w=57.7u l=57.7u
XCIP5 qn ip cap_cmim w=57.7u l=57.7u
XCIN1 qp in cap_cmim w=57.7u l=57.7u
XCIN2 qp in cap_cmim w=57.7u l=57.7u
XCIN3 qp in cap_cmim w=57.7u l=57.7u
XCIN4 qp in cap_cmim w=57.7u l=57.7u
XCIN5 qp in cap_cmim w=57.7u l=57.7u

* Short each C_i while the servo is off, so enabling starts from zero correction. C_i then
* charges to the 0.9 V between the output and input common modes, which is common mode only.
XMZP qn enb ip vss sg13_hv_nmos w=1u l=0.5u
XMZN qp enb in vss sg13_hv_nmos w=1u l=0.5u

* first stage
XM1 x1 ip s1 vdd sg13_hv_pmos w=80u l=4u ng=8   ; 320 um2 and W/L 20, for its thermal and flicker noise, about 0.25 mV of offset sigma
XM2 x2 in s1 vdd sg13_hv_pmos w=80u l=4u ng=8
XM1T s1 vbp t1 vdd sg13_hv_pmos w=4u l=2u
XR1T vdd t1 vss rhigh w=1u l=54u
XML1 x1 cmg vss vss sg13_hv_nmos w=4u l=20u   ; long and narrow, so the loads add little to the offset
XML2 x2 cmg vss vss sg13_hv_nmos w=4u l=20u

* Hold the internal nodes low while the servo is off. The second-stage gates would otherwise
* pass current through R_i, and the floating nodes stopped the off operating point at slow_cold.
XMXP x1 enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXN x2 enb vss vss sg13_hv_nmos w=1u l=0.5u
XMXD da enb vss vss sg13_hv_nmos w=1u l=0.5u

* Hold the injector tail and the shifted sense high while the servo is off. The injector gates
* rest at the input common mode through the C_i switches, so a pull-down would draw current from n1.
XMXT ti en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMXQ qs en vdd vdd sg13_hv_pmos w=1u l=0.5u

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

* Hold the output common mode one nmos VGS above the sensed one, so qp and qn drive the
* injector gates directly. The shift is a follower on the common mode, so its noise cancels.
XMA da qs sc vdd sg13_hv_pmos w=1u l=8u   ; long, so the loop crosses well below the pole at da
XMB vss sm sc vdd sg13_hv_pmos w=1u l=8u
XMQ vdd qm qs vss sg13_hv_nmos w=2u l=2u   ; about the VGS of the injector pair, so the tail sits near 0.45 V
XMQS qs en qd vss sg13_hv_nmos w=2u l=0.5u
XMQT qd vbn qr vss sg13_hv_nmos w=1.25u l=2u
XRQT qr vss vss rppd w=2u l={(480u-7*(2/1.85*2.006u+0.18u))/8} b=7
XMCT sc vbp ct vdd sg13_hv_pmos w=2u l=2u
XRCT vdd ct vss rhigh w=1u l=108u
XMDA da da vss vss sg13_hv_nmos w=2u l=20u   ; half a first-stage load at half its current

* Drive the load gates through a small bar, so a stability bench can cut the loop in a flat netlist.
XRO da cmg vss rppd w=2u l=1u

* injector pair, three tail units
XMIP injp qp sp vss sg13_hv_nmos w=40u l=2u ng=4   ; 80 um2 for its flicker, W/L 20 so its VGS leaves the tail about 0.45 V
XMIN injn qn sn vss sg13_hv_nmos w=40u l=2u ng=4
XRSP sp ti vss rppd w=2u l={(164u-3*(2/1.85*2.006u+0.18u))/4} b=3   ; 164 um bent, 21.3 kOhm. The body effect of the pair scales it by about 1.25, which with 1/gm gives g_s of 15.7 uS
XRSN sn ti vss rppd w=2u l={(164u-3*(2/1.85*2.006u+0.18u))/4} b=3
XMIS ti en tn vss sg13_hv_nmos w=10u l=0.5u
XMIT tn vbn ts vss sg13_hv_nmos w=30u l=2u ng=3
XRIT ts vss vss rppd w=6u l=60u

* Feed each side half the tail from vbc, so only differential current reaches n1.
XMCP injp vbc cp vdd sg13_hv_pmos w=24u l=4u ng=6   ; twelve reference units, half the tail. Long for its flicker
XRCP vdd cp vss rhigh w=4u l={(78.4u-(2/1.85*3.96u+0.18u))/2} b=1   ; 27.6 kOhm, 4 um wide because the flicker of rhigh carrying DC falls with area. Set on the CM error, 7% above a twelfth of XRCD
XMCN injn vbc cn vdd sg13_hv_pmos w=24u l=4u ng=6
XRCN vdd cn vss rhigh w=4u l={(78.4u-(2/1.85*3.96u+0.18u))/2} b=1

* twin injector for the 2 MHz mode, a copy of the pair on its own tail
XMJP injp gp sq vss sg13_hv_nmos w=40u l=2u ng=4   ; as XMIP, so g_s doubles with G
XMJN injn gn sr vss sg13_hv_nmos w=40u l=2u ng=4

* Join the twin gates to the integrator outputs on enlb and ground them otherwise. With the
* gates on qp and qn in the 1 MHz mode, an integrator output near vdd turned the off pair on
* backwards from its raised tail, which fed n1 1.3 uA at fast_hot.
XMGP gp enlb qp vdd sg13_hv_pmos w=2u l=0.5u
XMGN gn enlb qn vdd sg13_hv_pmos w=2u l=0.5u
XMHP gp enlb vss vss sg13_hv_nmos w=1u l=0.5u
XMHN gn enlb vss vss sg13_hv_nmos w=1u l=0.5u

* Pass the low end of the integrator output with an nmos on the local complement of enlb. The
* pmos alone left a twin gate floating once its output fell below about 1 V at the end of the range.
XMEP enl enlb vdd vdd sg13_hv_pmos w=2u l=0.5u
XMEN enl enlb vss vss sg13_hv_nmos w=1u l=0.5u
XMKP gp enl qp vss sg13_hv_nmos w=1u l=0.5u
XMKN gn enl qn vss sg13_hv_nmos w=1u l=0.5u
XRJP sq tj vss rppd w=2u l={(164u-3*(2/1.85*2.006u+0.18u))/4} b=3   ; as XRSP
XRJN sr tj vss rppd w=2u l={(164u-3*(2/1.85*2.006u+0.18u))/4} b=3

* Open the twin tail with two switches in series, one on en and one on ent, so it runs only
* with the servo on in the 2 MHz mode. Each is twice XMIS, so the pair drops what XMIS does.
XMJS tj en tm vss sg13_hv_nmos w=20u l=0.5u ng=2
XMJE tm ent tk vss sg13_hv_nmos w=20u l=0.5u ng=2
XMJT tk vbn tjs vss sg13_hv_nmos w=30u l=2u ng=3   ; three units as XMIT
XRJT tjs vss vss rppd w=6u l=60u

* Hold the twin tail high while either enable is low, as XMXT does for the main pair.
XMYS tj en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMYE tj ent vdd vdd sg13_hv_pmos w=1u l=0.5u

* Hold the nodes between open switches while the servo is off. They floated in the 1 MHz mode
* and stopped the off operating point at slow_cold.
XMZT tm enb vss vss sg13_hv_nmos w=1u l=0.5u
XMUP td en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMUN te en vdd vdd sg13_hv_pmos w=1u l=0.5u

* Open the twin sources between the supply and their bars on enlb, with the gates. enlb falls
* after the twin tail turns on and rises before it turns off. vbc at vdd stops them while en is low.
XSDP td enlb vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4   ; about 140 ohm, 0.5% of the bar
XSDN te enlb vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4
XMDP injp vbc dp vdd sg13_hv_pmos w=24u l=4u ng=6   ; as XMCP, half the twin tail
XRDP td dp vss rhigh w=4u l={(78.0u-(2/1.85*3.96u+0.18u))/2} b=1   ; as XRCP less 0.4 um, which gives back the resistance of XSDP
XMDN injn vbc dn vdd sg13_hv_pmos w=24u l=4u ng=6
XRDN te dn vss rhigh w=4u l={(78.0u-(2/1.85*3.96u+0.18u))/2} b=1
.ends dc_servo
