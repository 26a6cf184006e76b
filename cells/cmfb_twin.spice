* Common-mode error amplifier with a switched twin diode

.subckt cmfb_twin outp outn vcm vbn vcmfb ent enlb vdd vss rdeg=400k rs=7200 wl=80u ll=3u

* sense the output common mode
XRSP outp sense vss rhigh w=0.5u l=39.39u b=9   ; as cmfb_amp, 1.3 MOhm per side
XRSN outn sense vss rhigh w=0.5u l=39.39u b=9   ; as cmfb_amp, placed beside XRSP and mirrored
XRC sense vcm vss rhigh w=0.5u l=37.94u b=31   ; as cmfb_amp, 4 MOhm common-mode load on the sense node

* degenerated pair against vcm
XM1 drain1 sense s1 vss sg13_hv_nmos w=20u l=1u ng=2   ; as cmfb_amp
XM2 drive vcm s2 vss sg13_hv_nmos w=20u l=1u ng=2   ; as cmfb_amp
XRD s1 s2 vss rhigh w=0.5u l={(rdeg/3240*1u-3*(2/1.85*0.46u+0.18u))/4} b=3   ; as cmfb_amp, rdeg/3240 um bent

* Keep the degeneration zero at 0.2 MHz in both modes. The twin diode doubles the gate
* capacitance and the conductance on drive together, so the pole it cancels does not move.
XCC s1 s2 cap_cmim w=36.5u l=36.5u   ; 2 pF against 400 kOhm, zero at 0.2 MHz

* split tail unit
XMT1 s1 vbn t1 vss sg13_hv_nmos w=5u l=2u   ; half a tail unit, as cmfb_amp
XRT1 t1 vss vss rppd w=2u l=28.24u b=3   ; 120 um bent, as cmfb_amp
XMT2 s2 vbn t2 vss sg13_hv_nmos w=5u l=2u   ; half a tail unit, as cmfb_amp
XRT2 t2 vss vss rppd w=2u l=28.24u b=3   ; 120 um bent, as cmfb_amp

* diodes, one gm_cell load unit each
XMD1 drain1 drain1 d1 vdd sg13_hv_pmos w={wl} l={ll} ng=2   ; one load unit, as cmfb_amp
XRD1 vdd d1 vss rppd w=2u l={((rs*8-20)/260*2u-9*(2/1.85*2.006u+0.18u))/10} b=9   ; 442.9 um bent, as cmfb_amp
XMD2 drive drive d2 vdd sg13_hv_pmos w={wl} l={ll} ng=2   ; one load unit, as cmfb_amp
XRD2 vdd d2 vss rppd w=2u l={((rs*8-20)/260*2u-9*(2/1.85*2.006u+0.18u))/10} b=9   ; 442.9 um bent, as cmfb_amp

* twin diode on the drive side
* Its switch sits at the supply end, so an off twin has no current, its source falls to the gate
* and it leaves only overlap capacitance on drive in the 1 MHz mode.
XMD3 drive drive d3 vdd sg13_hv_pmos w={wl} l={ll} ng=2   ; one load unit, so the mirror ratio to the doubled loads stays
XRD3 sw3 d3 vss rppd w=2u l={((rs*8-20)/260*2u-9*(2/1.85*2.006u+0.18u))/10} b=9   ; 442.9 um bent, the same bar as XRD2
XSD3 sw3 enlb vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8   ; under 0.1 kOhm against 57.6 kOhm, so the twin mirrors XMD2 within 0.2 %

* twin diode sink
* The sink gives the twin diode its own unit current, so the pair's drain current and gm stay as
* in the 1 MHz mode. XM3 copies XM2, so the sink sees the same VDS as XMT2. A bare sink with its
* drain on drive ran 3 % above XMT2 and lifted the node 84 mV at tt.
XST3 drive ent x3 vss sg13_hv_nmos w=2u l=0.45u   ; small switch, it only carries 5 uA and leaves 3 fF of junction on drive
XM3 x3 vcm s3 vss sg13_hv_nmos w=20u l=1u ng=2   ; as XM2, so s3 sits on s2
XMT3 s3 vbn t3 vss sg13_hv_nmos w=5u l=2u   ; half a tail unit, one diode current
XRT3 t3 vss vss rppd w=2u l=28.24u b=3   ; 120 um bent, the same bar as XRT2

* cut point for the stability bench
XRO drive vcmfb vss rppd w=2u l=1u   ; about 150 Ohm, as cmfb_amp
.ends cmfb_twin
