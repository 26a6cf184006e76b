* Degenerated npn transconductor

.subckt gm_cell inp inn outp outn vcmfb vbn vclamp vdd vss units=8 re=3390 rs=7200 wl=80u ll=3u nx=1 rw=4u rsw=8u

* input pair, collector of the inp device on outn
XQP outn inp ep vss npn13G2 Nx={nx}
XQN outp inn en vss npn13G2 Nx={nx}
XREP ep tail vss rppd w={rw} l={(re-20)/260*rw}
XREN en tail vss rppd w={rw} l={(re-20)/260*rw}

* tail of k units
XMT tail vbn ts vss sg13_hv_nmos w={units*10u} l=2u ng={units}
XRT ts vss vss rppd w={units*2u} l=60u

* Hold the tail near 0.3 V when both bases fall, and take the tail current from the cell's own
* collectors, so the node keeps its common-mode balance and no npn sees more than 1.5 V of VCE.
* In operation the tail is at least 0.12 V higher and both are off.
XMCP outp vclamp tail vss sg13_hv_nmos w={units*5u} l=1u ng={units}   ; each side carries half the tail at the density of the bias_core replica
XMCN outn vclamp tail vss sg13_hv_nmos w={units*5u} l=1u ng={units}

* degenerated loads, one unit per tail unit
XMLP outp vcmfb sp vdd sg13_hv_pmos w={units*wl} l={ll} ng={2*units}   ; 240 um2 a unit puts the load flicker below the RE flicker
XMLN outn vcmfb sn vdd sg13_hv_pmos w={units*wl} l={ll} ng={2*units}   ; 80/3 stays in weak inversion, 0.2 V VDS margin at ff 85 C 2.375 V
* Each RS is one rppd with three bends. The model counts 2/1.85 w + ps of length for each bend,
* so the four legs share the straight length less three bends.
XRSP vdd sp vss rppd w={rsw} l={((rs*8/units-20)/260*rsw-3*(2/1.85*rsw+0.18u))/4} b=3   ; 8 um wide for a quarter of the flicker power of a 4 um bar, bent so no joint nets are extracted
XRSN vdd sn vss rppd w={rsw} l={((rs*8/units-20)/260*rsw-3*(2/1.85*rsw+0.18u))/4} b=3   ; 0.3 V drop at tt, R_d/R_S = 0.56, bent like XRSP and drawn as its mirror image
.ends gm_cell
