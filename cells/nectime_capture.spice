* ONE LATCH
* Transparent only while STROBE is high, a short pulse from the rise of DONE, and closed at its
* fall. In a cycle that does not decide, no Q moves and the tap sees two small gates.
.subckt nectime_capture_bit D STROBE Q VDD VSS
XMSP STROBEB STROBE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ local complement, one strobe wire
XMSN STROBEB STROBE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* clocked input
XMDP1 UP D VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMDP2 XB STROBEB UP VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMDN2 XB STROBE DN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMDN1 DN D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* keeper
* Long and weak, so the input stage overrides it at once and the latch follows D until STROBE falls.
XMKP XB Q VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XMKN XB Q VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1

* output
XMOP Q XB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ 5 fF of wire and the encoder input
XMON Q XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends nectime_capture_bit

.subckt nectime_capture VDD VSS DONE TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16

* STROBE PULSE
* STROBE = DONE and not DONE delayed. Only the rising DONE makes a pulse, so the reset edge leaves
* every Q alone. The latches take the taps as STROBE falls, five gates after DONE.
XMD1P DEL1 DONE VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMD1N DEL1 DONE VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1
XMD2P DEL2 DEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMD2N DEL2 DEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1
XMD3P DEL3 DEL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMD3N DEL3 DEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAP1 PULSEB DONE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ NAND of DONE and DEL3
XMAP2 PULSEB DEL3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMAN1 PULSEB DONE NA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMAN2 NA DEL3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMSP STROBE PULSEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 48 gates and wire
XMSN STROBE PULSEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XWIRE_STROBE STROBE VSS cparasitic c=10f $ about 80 um along the 16 latches

* LATCHES
XB1 TAP1 STROBE Q1 VDD VSS nectime_capture_bit
XB2 TAP2 STROBE Q2 VDD VSS nectime_capture_bit
XB3 TAP3 STROBE Q3 VDD VSS nectime_capture_bit
XB4 TAP4 STROBE Q4 VDD VSS nectime_capture_bit
XB5 TAP5 STROBE Q5 VDD VSS nectime_capture_bit
XB6 TAP6 STROBE Q6 VDD VSS nectime_capture_bit
XB7 TAP7 STROBE Q7 VDD VSS nectime_capture_bit
XB8 TAP8 STROBE Q8 VDD VSS nectime_capture_bit
XB9 TAP9 STROBE Q9 VDD VSS nectime_capture_bit
XB10 TAP10 STROBE Q10 VDD VSS nectime_capture_bit
XB11 TAP11 STROBE Q11 VDD VSS nectime_capture_bit
XB12 TAP12 STROBE Q12 VDD VSS nectime_capture_bit
XB13 TAP13 STROBE Q13 VDD VSS nectime_capture_bit
XB14 TAP14 STROBE Q14 VDD VSS nectime_capture_bit
XB15 TAP15 STROBE Q15 VDD VSS nectime_capture_bit
XB16 TAP16 STROBE Q16 VDD VSS nectime_capture_bit
.ends nectime_capture
