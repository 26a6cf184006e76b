* Common-mode error amplifier

.subckt cmfb_amp outp outn vcm vbn vcmfb vdd vss rdeg=400k rs=7200 wl=80u ll=3u

* Sense the output common mode. Every long resistor in this cell is one PCell with bends, and l
* is one leg. The models add 2/1.85 weff + ps for each bend (weff = w - 0.04u for rhigh and
* w + 0.006u for rppd, ps = 0.18u), so each resistor keeps the length of its former straight bar.
XRSP outp sense vss rhigh w=0.5u l=39.39u b=9   ; 400 um bent, so the extraction keeps no joint nets. 1.3 MOhm per side keeps the differential load near 0.3% of G
XRSN outn sense vss rhigh w=0.5u l=39.39u b=9   ; 400 um bent, no joint nets, placed beside XRSP and mirrored

* Tie the sense node to vcm through 4 MOhm. This common-mode load swamps the positive feedback
* that the tail output conductance closes from n2 through the n1 loop, which made the n2 loop
* positive at DC once the loads had high output resistance.
XRC sense vcm vss rhigh w=0.5u l=37.94u b=31   ; 1235 um bent, so the extraction keeps no joint nets. 4 MOhm, 0.2 uS, and 0.86 of the error still reaches the pair

* degenerated pair against vcm
XM1 drain1 sense s1 vss sg13_hv_nmos w=20u l=1u ng=2
XM2 drive vcm s2 vss sg13_hv_nmos w=20u l=1u ng=2
XRD s1 s2 vss rhigh w=0.5u l={(rdeg/3240*1u-3*(2/1.85*0.46u+0.18u))/4} b=3   ; rdeg/3240 um bent, no joint nets (30.355 um legs drawn)

* Short the degeneration above 0.2 MHz. The zero cancels the pole of the large load gates
* on vcmfb, which sits near the loop crossover at code 0.
XCC s1 s2 cap_cmim w=36.5u l=36.5u   ; 2 pF against 400 kOhm, zero at 0.2 MHz

* Split the one tail unit into two halves, so the degeneration between the sources carries no DC.
XMT1 s1 vbn t1 vss sg13_hv_nmos w=5u l=2u
XRT1 t1 vss vss rppd w=2u l=28.24u b=3   ; 120 um bent, so the extraction keeps no joint nets. 2 um wide like every rppd that carries DC
XMT2 s2 vbn t2 vss sg13_hv_nmos w=5u l=2u
XRT2 t2 vss vss rppd w=2u l=28.24u b=3   ; 120 um bent, no joint nets

* Make each diode one gm_cell load unit, so the loads mirror the amplifier and stay off until it has current.
XMD1 drain1 drain1 d1 vdd sg13_hv_pmos w={wl} l={ll} ng=2
XRD1 vdd d1 vss rppd w=2u l={((rs*8-20)/260*2u-9*(2/1.85*2.006u+0.18u))/10} b=9   ; 442.9 um bent, no joint nets (42.18 um legs drawn)
XMD2 drive drive d2 vdd sg13_hv_pmos w={wl} l={ll} ng=2
XRD2 vdd d2 vss rppd w=2u l={((rs*8-20)/260*2u-9*(2/1.85*2.006u+0.18u))/10} b=9   ; 442.9 um bent, no joint nets

* Drive the load gates through a small bar, which gives the stability bench its cut in a flat netlist.
* Against the load gates its pole lies above 30 MHz.
XRO drive vcmfb vss rppd w=2u l=1u   ; about 150 Ohm with its heads
.ends cmfb_amp
