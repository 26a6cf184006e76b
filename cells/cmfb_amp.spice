* Common-mode error amplifier

.subckt cmfb_amp outp outn vcm vbn vcmfb vdd vss rdeg=400k rs=7200 wl=80u ll=3u

* sense the output common mode
XRSP outp sense vss rhigh w=0.5u l=400u   ; 1.3 MOhm per side keeps the differential load near 0.3% of G
XRSN outn sense vss rhigh w=0.5u l=400u

* Tie the sense node to vcm through 4 MOhm. This common-mode load swamps the positive feedback
* that the tail output conductance closes from n2 through the n1 loop, which made the n2 loop
* positive at DC once the loads had high output resistance.
XRC sense vcm vss rhigh w=0.5u l=1235u   ; 4 MOhm, 0.2 uS, and 0.86 of the error still reaches the pair

* degenerated pair against vcm
XM1 drain1 sense s1 vss sg13_hv_nmos w=20u l=1u ng=2
XM2 drive vcm s2 vss sg13_hv_nmos w=20u l=1u ng=2
XRD s1 s2 vss rhigh w=0.5u l={rdeg/3240*1u}

* Short the degeneration above 0.2 MHz. The zero cancels the pole of the large load gates
* on vcmfb, which sits near the loop crossover at code 0.
XCC s1 s2 cap_cmim w=36.5u l=36.5u   ; 2 pF against 400 kOhm, zero at 0.2 MHz

* Split the one tail unit into two halves, so the degeneration between the sources carries no DC.
XMT1 s1 vbn t1 vss sg13_hv_nmos w=5u l=2u
XRT1 t1 vss vss rppd w=2u l=120u   ; 2 um wide like every rppd that carries DC
XMT2 s2 vbn t2 vss sg13_hv_nmos w=5u l=2u
XRT2 t2 vss vss rppd w=2u l=120u

* Make each diode one gm_cell load unit, so the loads mirror the amplifier and stay off until it has current.
XMD1 drain1 drain1 d1 vdd sg13_hv_pmos w={wl} l={ll} ng=2
XRD1 vdd d1 vss rppd w=2u l={(rs*8-20)/260*2u}
XMD2 drive drive d2 vdd sg13_hv_pmos w={wl} l={ll} ng=2
XRD2 vdd d2 vss rppd w=2u l={(rs*8-20)/260*2u}

* Drive the load gates through a small bar, which gives the stability bench its cut in a flat netlist.
* Against the load gates its pole lies above 30 MHz.
XRO drive vcmfb vss rppd w=2u l=1u   ; about 150 Ohm with its heads
.ends cmfb_amp
