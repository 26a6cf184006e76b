* bandwidth pin driver

.subckt bw_driver bw ent entb enl enlb vdd vss
* pull a floating pin low, 1 MHz mode
XPD bw vdd vss vss sg13_hv_nmos w=0.5u l=80u   ; about 1.0 uA when the pin is driven high

* buffer the pin
XI1P sb bw vdd vdd sg13_hv_pmos w=4u l=2u   ; 4:1 width puts the threshold near vdd/2
XI1N sb bw vss vss sg13_hv_nmos w=1u l=2u   ; long channel limits crowbar while the pin moves
XI2P fast sb vdd vdd sg13_hv_pmos w=4u l=1u   ; drives the delay resistor and both gates
XI2N fast sb vss vss sg13_hv_nmos w=1.5u l=1u   ; 1.5:4 against the pmos for even edges at l = 1 um

* Delay the buffered pin by an RC of rppd and cap_cmim. The gates below order the edges, so
* the delay sets only the gap between them. The gap is kept short, because the twin tails
* pull n1 down at about 4 mV/ns while they run before their loads.
XRD fast rc vss rppd w=0.5u l=40u b=3   ; about 85 kOhm, rppd for its narrow corner spread
XCD rc vss cap_cmim w=8u l=8u   ; about 0.1 pF, a gap near 10 ns; 1 pF left n1 at 0.27 V
XI3P rcb rc vdd vdd sg13_hv_pmos w=4u l=2u   ; long channel limits crowbar on the slow ramp
XI3N rcb rc vss vss sg13_hv_nmos w=1u l=2u   ; as XI1N, threshold near vdd/2
XI4P late rcb vdd vdd sg13_hv_pmos w=4u l=1u   ; drives both gates like XI2P
XI4N late rcb vss vss sg13_hv_nmos w=1.5u l=1u   ; as XI2N

* tail enable, the OR of both, so it rises first and falls last
XNRP1 nor1 fast vdd vdd sg13_hv_pmos w=8u l=1u   ; series pair, twice the inverter width
XNRP2 entb late nor1 vdd sg13_hv_pmos w=8u l=1u   ; as XNRP1
XNRN1 entb fast vss vss sg13_hv_nmos w=1.5u l=1u   ; parallel pair, one inverter width each
XNRN2 entb late vss vss sg13_hv_nmos w=1.5u l=1u   ; as XNRN1
XTP ent entb vdd vdd sg13_hv_pmos w=8u l=1u   ; tail switch gates of eight twins, about 150 um2
XTN ent entb vss vss sg13_hv_nmos w=4u l=1u   ; half the pmos width for even edges

* load enable, the AND of both, so it rises last and falls first
XNDP1 nand fast vdd vdd sg13_hv_pmos w=4u l=1u   ; parallel pair, one inverter width each
XNDP2 nand late vdd vdd sg13_hv_pmos w=4u l=1u   ; as XNDP1
XNDN1 nand fast nand1 vss sg13_hv_nmos w=3u l=1u   ; series pair, twice the inverter width
XNDN2 nand1 late vss vss sg13_hv_nmos w=3u l=1u   ; as XNDN1
XLP enl nand vdd vdd sg13_hv_pmos w=8u l=1u   ; drives enl and the enlb stage
XLN enl nand vss vss sg13_hv_nmos w=3u l=1u   ; as XLP, 3:8 for even edges
XLBP enlb enl vdd vdd sg13_hv_pmos w=16u l=1u   ; load switch gates of eight twins, about 420 um2
XLBN enlb enl vss vss sg13_hv_nmos w=8u l=1u   ; half the pmos width for even edges
.ends bw_driver
