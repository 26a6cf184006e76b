* output emitter followers
.subckt out_buffer inp inn outp outn vbn vcas vdd vss

* followers
XQp colp inp outp vss npn13G2 Nx=4   ; 31 uA keeps re near 0.8 kOhm, so the 2 pF pole sits near 100 MHz; four emitters quarter the base-current 1/f noise that biquad_2's output node carries
XQn coln inn outn vss npn13G2 Nx=4

* collector cascodes
XMcp vdd vcas colp vss sg13_hv_nmos w=96u l=1u ng=16   ; 12 times the vcas replica, near weak inversion
XMcn vdd vcas coln vss sg13_hv_nmos w=96u l=1u ng=16

* tail sinks, three units each
XMtp outp vbn tailp vss sg13_hv_nmos w=60u l=4u ng=6   ; three units at twice the unit's W and L, four times the gate area for the flicker
XRtp tailp vss vss rppd w=6u l=60u
XMtn outn vbn tailn vss sg13_hv_nmos w=60u l=4u ng=6
XRtn tailn vss vss rppd w=6u l=60u

* cascode bleeds
* Keep a quarter unit in each cascode, so a collector rises only about 0.1 V when its
* follower is cut off by a low base.
XMbp colp vbn bleedp vss sg13_hv_nmos w=2.5u l=2u   ; a quarter tail unit
XRbp bleedp vss vss rppd w=0.5u l=60u   ; quarter-unit degeneration
XMbn coln vbn bleedn vss sg13_hv_nmos w=2.5u l=2u
XRbn bleedn vss vss rppd w=0.5u l=60u

.ends out_buffer
