* PTAT bias core and references
.subckt bias_core vbn vcm vcas vclamp vdd vss

* delta-VBE core
XQ1 qb qb rb_lo vss npn13G2 Nx=1
XQ8a q8c qb rb_hi vss npn13G2 Nx=1
XQ8b q8c qb rb_hi vss npn13G2 Nx=1
XQ8c q8c qb rb_hi vss npn13G2 Nx=1
XQ8d q8c qb rb_hi vss npn13G2 Nx=1
XQ8e q8c qb rb_hi vss npn13G2 Nx=1
XQ8f q8c qb rb_hi vss npn13G2 Nx=1
XQ8g q8c qb rb_hi vss npn13G2 Nx=1
XQ8h q8c qb rb_hi vss npn13G2 Nx=1
XRb rb_hi rb_lo vss rppd w=2u l=40u
XRe rb_lo vss vss rppd w=4u l=2u   ; shared emitter return, so rb_lo is a node of its own
XMdA ncas ncas qb vss sg13_hv_nmos w=10u l=1u
XMcB pb ncas q8c vss sg13_hv_nmos w=10u l=1u
XMpA ncas pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMpB pb pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2

* start-up
XMsu pb su vss vss sg13_hv_nmos w=1u l=1u
XMsp su vss vdd vdd sg13_hv_pmos w=0.5u l=40u
XMsn su vbn vss vss sg13_hv_nmos w=2u l=2u

* tail unit reference
XMpV vbn pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMdV vbn vbn vbs vss sg13_hv_nmos w=10u l=2u
XRdV vbs vss vss rppd w=2u l=60u

* common-mode reference
XMpM vcm pb vdd vdd sg13_hv_pmos w=2.5u l=2u
XR3 vcm mt vss rppd w=2u l=1530u
XQm mt mb vss vss npn13G2 Nx=1
XR1 mt mb vss rhigh w=0.5u l=164u
XR2 mb vss vss rhigh w=0.5u l=400u

* cascode gate reference
* The replica cascode sits on vcm less one nmos VGS, which tracks the follower emitter, plus a
* drop that sets the follower VCE. The drop is the Thevenin voltage of an rppd divider fed by the
* replica current and by a copy of the XMf VGS above cf. It is a PTAT term against R_b plus 0.36
* of a VGS that falls with temperature, so it does not follow the rhigh sheet and stays nearly flat.
XMpC vraw pb vdd vdd sg13_hv_pmos w=2.5u l=2u   ; a quarter of the core current
XMdC vraw vraw cr vss sg13_hv_nmos w=8u l=1u   ; 1/12 of a follower cascode at 1/13 of its current
* Keep XRxa at 845u. At 837u the bias_start operating point at -40 C fails to converge.
XRxa cx cr vss rppd w=1u l=845u   ; 0.36 of the VGS above cf appears at cr
XRxb cr cf vss rppd w=1u l=484u   ; with XRxa 80 kOhm for the replica current, 0.21 V PTAT
XMf vdd vcm cf vss sg13_hv_nmos w=4u l=1u   ; its VGS tracks the follower VBE over process and temperature
XMk cf vbn ks vss sg13_hv_nmos w=10u l=2u   ; one tail unit, so XMf keeps a quarter of the core current beside the VGS copy
XRks ks vss vss rppd w=2u l=60u   ; unit degeneration

* VGS copy above cf
XMpX cx pb vdd vdd sg13_hv_pmos w=5u l=2u ng=2   ; half the core current, about 1.6 uA of it into XRxa
XMx cx cx cf vss sg13_hv_nmos w=4u l=1u   ; as XMf, from the same source node

* Filter the cascode gate. The start-up kick lifts the replica 0.35 V above its level for about
* 100 ns while vbn is still low, and on a 100 ns supply ramp that pushed an output follower with
* its base still at 0 V to 1.47 V of VCE.
XRcf vraw vcas vss rhigh w=0.5u l=154u   ; 400 kOhm, with 2 pF a time constant of 0.8 us
XCcf vcas vss cap_cmim w=36.5u l=36.5u

* clamp gate reference
* The replica runs at the density of the two clamp fingers of one tail unit, so a clamp
* holds its tail at the replica source voltage with the whole tail current flowing. The source
* sits on the Thevenin voltage of an rppd divider from one VBE, which is nearly flat over
* temperature and tracks R_b.
XMpK vclamp pb vdd vdd sg13_hv_pmos w=2.5u l=2u   ; a quarter of the core current
XMdK vclamp vclamp kx vss sg13_hv_nmos w=2.5u l=1u   ; a quarter of the 10u of clamp per tail unit
XRka gb kx vss rppd w=1u l=375u   ; 0.30 of VBE at kx
XRkb kx vss vss rppd w=1u l=161u   ; with XRka 29 kOhm for the replica current, 0.08 V PTAT

* VBE source for the clamp reference
XMpG gb pb vdd vdd sg13_hv_pmos w=7.5u l=2u ng=3   ; three quarters of the core current, about 4 uA of it into XRka
XQg gb gb vss vss npn13G2 Nx=1   ; one emitter at a few uA, so its VBE falls about 1.3 mV/K

.ends bias_core
