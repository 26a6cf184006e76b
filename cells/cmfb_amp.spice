* Common-mode error amplifier

.subckt cmfb_amp outp outn vcm vbn vcmfb vdd vss rdeg=400k rs=7200 wl=20u ll=2u

* sense the output common mode
XRSP outp sense vss rhigh w=0.5u l=400u   ; 1.3 MOhm per side keeps the differential load near 0.3% of G
XRSN outn sense vss rhigh w=0.5u l=400u

* degenerated pair against vcm
XM1 drain1 sense s1 vss sg13_hv_nmos w=20u l=1u ng=2
XM2 vcmfb vcm s2 vss sg13_hv_nmos w=20u l=1u ng=2
XRD s1 s2 vss rhigh w=0.5u l={rdeg/3240*1u}

* Split the one tail unit into two halves, so the degeneration between the sources carries no DC.
XMT1 s1 vbn t1 vss sg13_hv_nmos w=5u l=2u
XRT1 t1 vss vss rppd w=1u l=60u
XMT2 s2 vbn t2 vss sg13_hv_nmos w=5u l=2u
XRT2 t2 vss vss rppd w=1u l=60u

* Make each diode one gm_cell load unit, so the loads mirror the amplifier and stay off until it has current.
XMD1 drain1 drain1 d1 vdd sg13_hv_pmos w={wl} l={ll}
XRD1 vdd d1 vss rppd w=2u l={(rs*8-20)/260*2u}
XMD2 vcmfb vcmfb d2 vdd sg13_hv_pmos w={wl} l={ll}
XRD2 vdd d2 vss rppd w=2u l={(rs*8-20)/260*2u}
.ends cmfb_amp
