* Degenerated npn transconductor

.subckt gm_cell inp inn outp outn vcmfb vbn vclamp vdd vss units=8 re=3390 rs=7200 wl=80u ll=3u nx=4 rw=4u rsw=8u

* input pair, collector of the inp device on outn
XQP outn inp ep vss npn13G2 Nx={nx}   ; four emitters, so the base-current 1/f noise carried to the input by RE is a quarter of one emitter's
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
* Each RS is two bent rppd halves in series, drawn in one column as RSPa RSNa | RSNb RSPb so
* both sides share one centroid. The kit model gives each pair of heads about 9 ohms against the
* 20 assumed in l, so a side simulates 7167 ohms at units=8 (rs*8/units 7200) and 11481 at units=5 (11520).
XRSPa vdd spm vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1   ; 8 um wide for a quarter of the flicker power of a 4 um bar, one bend keeps the column of four 67.4 um tall
XRSPb spm sp vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1    ; bottom of the column, so the RSP halves straddle the RSN halves
XRSNa vdd snm vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1   ; 0.3 V drop at tt, R_d/R_S = 0.56, halves sized like XRSP
XRSNb snm sn vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1    ; below the axis, mirror image of XRSNa
.ends gm_cell
