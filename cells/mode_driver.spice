* mode pin drivers

.subckt mode_driver servo en enb vdd vss
* pull a floating pin low, servo off
xpd servo vdd vss vss sg13_hv_nmos w=0.5u l=80u   ; about 1.0 uA when the pin is driven high

* buffer the pin
xi1p sb servo vdd vdd sg13_hv_pmos w=4u l=2u   ; 4:1 width puts the threshold near vdd/2
xi1n sb servo vss vss sg13_hv_nmos w=1u l=2u
xi2p en sb vdd vdd sg13_hv_pmos w=4u l=1u   ; long channels limit crowbar while the pin moves
xi2n en sb vss vss sg13_hv_nmos w=1.5u l=1u

* complement for the reset switches
xi3p enb en vdd vdd sg13_hv_pmos w=4u l=1u
xi3n enb en vss vss sg13_hv_nmos w=1.5u l=1u
.ends mode_driver
