* Behavioural channel

* The gm cells are Verilog-A devices whose model cards, gm_units8 (D = 6.5) and gm_units5 (D = 4),
* are written by the deck that includes this file, with gm_twin8 and gm_twin5 for their twins when
* bw=1. vcm is an ideal source in the deck.
* With servo=1 the deck also writes the card servo_cell of dc_servo_va and loads its osdi.

* off twin, its capacitance per side only
.subckt twin_off inp inn outp outn ref c_in=4f c_out=140f
Cip inp ref {c_in}
Cin inn ref {c_in}
Cop outp ref {c_out}
Con outn ref {c_out}
.ends twin_off

.subckt biquad_model inp inn outp outn vcm n1p n1n cfix1=20.01p cfix2=11.70p code=3 r_sense=1.3meg gcm=1m
+ wire1=40f across1=0 wire2=40f across2=0 bw=0 off_in8=4f off_out8=210f off_in5=4f off_out5=140f
* input, feedback, damping and forward transconductors
Ngin inp inn n1p n1n vcm gm_units8
Ngfb outn outp n1p n1n vcm gm_units8
Ngq n1n n1p n1p n1n vcm gm_units5
Ngfw n1p n1n outp outn vcm gm_units5

* their twins, on in the 2 MHz mode and only capacitance in the 1 MHz mode
.if (bw == 1)
Ngint inp inn n1p n1n vcm gm_twin8
Ngfbt outn outp n1p n1n vcm gm_twin8
Ngqt n1n n1p n1p n1n vcm gm_twin5
Ngfwt n1p n1n outp outn vcm gm_twin5
.else
Xgint inp inn n1p n1n vcm twin_off c_in={off_in8} c_out={off_out8}
Xgfbt outn outp n1p n1n vcm twin_off c_in={off_in8} c_out={off_out8}
Xgqt n1n n1p n1p n1n vcm twin_off c_in={off_in5} c_out={off_out5}
Xgfwt n1p n1n outp outn vcm twin_off c_in={off_in5} c_out={off_out5}
.endif

* integrating capacitors, floating 0.9 C_fix, grounded 0.2 C_fix and the trim banks per side
C1f n1p n1n {0.9*cfix1}
C1p n1p 0 {(0.2+0.16*code)*cfix1}
C1n n1n 0 {(0.2+0.16*code)*cfix1}
C2f outp outn {0.9*cfix2}
C2p outp 0 {(0.2+0.16*code)*cfix2}
C2n outn 0 {(0.2+0.16*code)*cfix2}

* sense resistors of the common-mode amplifiers
R1sp n1p s1 {r_sense}
R1sn n1n s1 {r_sense}
R2sp outp s2 {r_sense}
R2sn outn s2 {r_sense}

* Hold each node pair's common mode at vcm with an ideal transconductance. This stands in
* for cmfb_amp in the model only and carries no differential current.
B1p n1p 0 i={gcm}*((v(n1p)+v(n1n))/2-v(vcm))
B1n n1n 0 i={gcm}*((v(n1p)+v(n1n))/2-v(vcm))
B2p outp 0 i={gcm}*((v(outp)+v(outn))/2-v(vcm))
B2n outn 0 i={gcm}*((v(outp)+v(outn))/2-v(vcm))

* wire loads, to ground on each side and across each node pair
Cw1 n1p 0 {wire1}
Cw2 n1n 0 {wire1}
Cw3 outp 0 {wire2}
Cw4 outn 0 {wire2}
Cx1 n1p n1n {across1}
Cx2 outp outn {across2}
.ends biquad_model

.subckt mbagmc_model inp inn outp outn vcm code=3 cap_scale=1 r_sense=1.3meg follower_gain=1 follower_drop=0.75 follower_r=800
+ wire1=40f across1=0 wire2=40f across2=0 servo=0 bw=0 off_in8=4f off_out8=210f off_in5=4f off_out5=140f
Xb1 inp inn m1p m1n vcm first_n1p first_n1n biquad_model cfix1={cap_scale*20.01p} cfix2={cap_scale*11.70p} code={code} r_sense={r_sense}
+ wire1={wire1} across1={across1} wire2={wire2} across2={across2}
+ bw={bw} off_in8={off_in8} off_out8={off_out8} off_in5={off_in5} off_out5={off_out5}
Xb2 m1p m1n m2p m2n vcm n1p n1n biquad_model cfix1={cap_scale*8.31p} cfix2={cap_scale*28.25p} code={code} r_sense={r_sense}
+ bw={bw} off_in8={off_in8} off_out8={off_out8} off_in5={off_in5} off_out5={off_out5}
Cw7 m1p 0 50f
Cw8 m1n 0 50f

* output followers as a gain, a VBE drop and an output resistance
Bfp fp 0 v={follower_gain}*v(m2p)-{follower_drop}
Bfn fn 0 v={follower_gain}*v(m2n)-{follower_drop}
Rfp fp outp {follower_r}
Rfn fn outn {follower_r}

* Add the offset servo from the outputs into n1 of the second section only when asked, so the
* default channel needs neither its card nor its osdi.
.if (servo == 1)
Nservo outp outn n1p n1n servo_cell
.endif
.ends mbagmc_model
