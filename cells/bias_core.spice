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
* drop that sets the follower VCE. The drop is mostly rhigh, so it changes little with temperature
* and the collector stays below 1.5 V at 85 C even when the follower base is low.
XMpC vraw pb vdd vdd sg13_hv_pmos w=2.5u l=2u   ; a quarter of the core current
XMdC vraw vraw cr vss sg13_hv_nmos w=8u l=1u   ; 1/12 of a follower cascode at 1/13 of its current
XRxa cr cx vss rppd w=1u l=290u   ; 0.2 V, PTAT
XRxb cx cf vss rhigh w=0.5u l=44u   ; 0.38 V, nearly flat, since the rhigh TC offsets the PTAT rise
XMf vdd vcm cf vss sg13_hv_nmos w=4u l=1u   ; its VGS tracks the follower VBE over process and temperature
XMk cf vbn ks vss sg13_hv_nmos w=5u l=2u   ; half a tail unit, so XMf keeps a quarter of the core current
XRks ks vss vss rppd w=1u l=60u   ; half-unit degeneration

* Filter the cascode gate. The start-up kick lifts the replica 0.35 V above its level for about
* 100 ns while vbn is still low, and on a 100 ns supply ramp that pushed an output follower with
* its base still at 0 V to 1.47 V of VCE.
XRcf vraw vcas vss rhigh w=0.5u l=154u   ; 400 kOhm, with 2 pF a time constant of 0.8 us
XCcf vcas vss cap_cmim w=36.5u l=36.5u

* clamp gate reference
* The replica runs at the density of the two clamp fingers of one tail unit, so a clamp
* holds its tail at the replica source voltage with the whole tail current flowing.
XMpK vclamp pb vdd vdd sg13_hv_pmos w=2.5u l=2u   ; a quarter of the core current
XMdK vclamp vclamp kx vss sg13_hv_nmos w=2.5u l=1u   ; a quarter of the 10u of clamp per tail unit
XRka kx ky vss rppd w=1u l=70u   ; 0.05 V, PTAT
XRkb ky vss vss rhigh w=0.5u l=28u   ; 0.23 V, nearly flat, so the hot corner keeps its leakage margin

.ends bias_core
