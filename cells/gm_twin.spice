* Switched twin transconductor

.subckt gm_twin inp inn outp outn vcmfb vbn vclamp ent enlb vdd vss units=8 re=3390 rs=7200 wl=80u ll=3u nx=4 rw=4u rsw=8u

* input pair, collector of the inp device on outn
XQP outn inp ep vss npn13G2 Nx={nx}   ; as gm_cell, so the twin matches its base cell
XQN outp inn en vss npn13G2 Nx={nx}   ; as XQP
XREP ep tail vss rppd w={rw} l={(re-20)/260*rw}   ; RE as gm_cell
XREN en tail vss rppd w={rw} l={(re-20)/260*rw}   ; as XREP

* Split the tail units in two halves and open one at its drain and the other at the foot of its
* bar. A tail opened at the drain kicks vbn up as it turns on and one opened at the source kicks
* it down, so the halves cancel most of the channel charge that reaches vbn (about 120 mV falls to
* 25 mV in twin_edge). Each half keeps the density of gm_cell's tail, so the current matches.
XSTD tail ent td vss sg13_hv_nmos w={floor(units/2)*2u} l=0.45u ng={floor(units/2)}   ; takes 18 to 21 mV of the tail VDS at fast_hot, under 0.1 nA off at 85 C
XMTD td vbn ts vss sg13_hv_nmos w={floor(units/2)*10u} l=2u ng={floor(units/2)}   ; tail units as gm_cell
XRTD ts vss vss rppd w={floor(units/2)*2u} l=60u   ; unit degeneration as gm_cell
XMTS tail vbn us vss sg13_hv_nmos w={(units-floor(units/2))*10u} l=2u ng={units-floor(units/2)}   ; the rest of the units
XRTS us ub vss rppd w={(units-floor(units/2))*2u} l=60u   ; unit degeneration as gm_cell
XSTS ub ent vss vss sg13_hv_nmos w={(units-floor(units/2))*10u} l=0.45u ng={units-floor(units/2)}   ; about 2% of the unit bar, 0.1% to 0.2% of G

* clamps as in gm_cell
XMCP outp vclamp tail vss sg13_hv_nmos w={units*5u} l=1u ng={units}   ; as gm_cell, so the twin holds its own tail at the replica level
XMCN outn vclamp tail vss sg13_hv_nmos w={units*5u} l=1u ng={units}   ; as XMCP

* Open each load between the supply and its R_S. The load then stays on the output with its
* drain, and its channel only moves between subthreshold and weak inversion. A switch at the
* drain left the off load in deep triode with vdd on both ends, and joining it to n1 threw about
* 0.4 V onto vcmfb, which turned every load on the node hard on for microseconds.
XSLP tp enlb vdd vdd sg13_hv_pmos w={units*10u} l=0.4u ng={units}   ; about 70 ohm, 1% of R_S, 0.9 nA off at 85 C
XSLN tn enlb vdd vdd sg13_hv_pmos w={units*10u} l=0.4u ng={units}   ; as XSLP

* degenerated loads, one unit per tail unit
XMLP outp vcmfb sp vdd sg13_hv_pmos w={units*wl} l={ll} ng={2*units}   ; load units as gm_cell
XMLN outn vcmfb sn vdd sg13_hv_pmos w={units*wl} l={ll} ng={2*units}   ; as XMLP
XRSPa tp spm vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1   ; R_S halves as gm_cell
XRSPb spm sp vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1   ; as XRSPa
XRSNa tn snm vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1   ; as XRSPa
XRSNb snm sn vss rppd w={rsw} l={((rs*4/units-20)/260*rsw-(2/1.85*rsw+0.18u))/2} b=1   ; as XRSPa
.ends gm_twin
