* ONE LATCH
* Only the rising tap edge is gated. A tap falls only when the line is cleared, after TEND has
* loaded the code, so the XB pull-up needs no clock and DONE drives one small inverter per latch.
.subckt nectime_capture_bit D DONE Q VDD VSS
XMIP DONEB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local DONE complement, about 1.5 fF on DONE
XMIN DONEB DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* input stage, the rise passes while DONE is low
XMDP XB D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ reset edge only, beats XMKN
XMDN2 XB DONEB ND VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack sets D to Q, beats XMKP
XMDN1 ND D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output inverter
XMOP Q XB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 5 fF of wire and the encoder input
XMON Q XB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1

* keeper
* Holds XB while DONE is high. Both devices are long so that the input stage overrides them.
XMKP XB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMKN XB Q VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends nectime_capture_bit

.subckt nectime_capture VDD VSS DONE TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
XB1 TAP1 DONE Q1 VDD VSS nectime_capture_bit
XB2 TAP2 DONE Q2 VDD VSS nectime_capture_bit
XB3 TAP3 DONE Q3 VDD VSS nectime_capture_bit
XB4 TAP4 DONE Q4 VDD VSS nectime_capture_bit
XB5 TAP5 DONE Q5 VDD VSS nectime_capture_bit
XB6 TAP6 DONE Q6 VDD VSS nectime_capture_bit
XB7 TAP7 DONE Q7 VDD VSS nectime_capture_bit
XB8 TAP8 DONE Q8 VDD VSS nectime_capture_bit
XB9 TAP9 DONE Q9 VDD VSS nectime_capture_bit
XB10 TAP10 DONE Q10 VDD VSS nectime_capture_bit
XB11 TAP11 DONE Q11 VDD VSS nectime_capture_bit
XB12 TAP12 DONE Q12 VDD VSS nectime_capture_bit
XB13 TAP13 DONE Q13 VDD VSS nectime_capture_bit
XB14 TAP14 DONE Q14 VDD VSS nectime_capture_bit
XB15 TAP15 DONE Q15 VDD VSS nectime_capture_bit
XB16 TAP16 DONE Q16 VDD VSS nectime_capture_bit
.ends nectime_capture
