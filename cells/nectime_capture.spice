* ONE LATCH
* Cleared while DONE is low and set during STROBE, a short pulse from the rise of DONE, by a tap that
* is already high. In a cycle that does not decide, no Q moves. Setting only, the latch takes its
* tap at the same point whatever it held before.
.subckt nectime_capture_bit D DONE STROBE Q VDD VSS set_width=0.4u
XMPC XB DONE VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 $ clear

* set stack
* The tap on top, so the strobe device switches from ground with the strobe's whole swing.
XMDN1 XB D DN VSS sg13_lv_nmos w={set_width} l=0.13u ng=1
XMDN2 DN STROBE VSS VSS sg13_lv_nmos w={set_width} l=0.13u ng=1

* keeper
* Its pull-down is cut while DONE is low and its pull-up while STROBE is high, so neither the clear
* nor the set fights a keeper that is on. A ratioed keeper lost both fights to mismatch at ss_cold.
XMIP QI XB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMIN QI XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKPS XB STROBE KP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKP KP QI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKN XB QI KN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKND KN DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output
XMOP Q XB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 5 fF of wire and the encoder input
XMON Q XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends nectime_capture_bit

.subckt nectime_capture VDD VSS DONE TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 DONEQ

* STROBE PULSE
* STROBE = DONE and not DONE delayed and not TEND. Only the rising DONE makes a pulse, and none comes
* after TEND, the deadline. A zero-input cycle decides from its residue after TEND, so without the
* TEND term every latch would be set and cleared again in each such cycle. The first two delay
* inverters are long so that the pulse reaches the rail at ss_cold. With 0.2 um devices it peaked
* near 0.8 VDD there, and with mismatch it left latches unset.
XMTP TENDB TEND VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTN TENDB TEND VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMD1P DEL1 DONE VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XMD1N DEL1 DONE VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMD2P DEL2 DEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XMD2N DEL2 DEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMD3P DEL3 DEL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMD3N DEL3 DEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAP1 PULSEB DONE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ NAND of DONE, DEL3 and TENDB
XMAP2 PULSEB DEL3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMAP3 PULSEB TENDB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMAN1 PULSEB DONE NA VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMAN2 NA DEL3 NB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMAN3 NB TENDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSP STROBE PULSEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 16 gates and wire
XMSN STROBE PULSEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XWIRE_STROBE STROBE VSS cparasitic c=10f $ about 80 um along the 16 latches

* CAPTURED DONE
* The encoder takes DONEQ as its DONE, so a decision whose strobe TEND cuts must read the zero bin
* or MAG 0, never a middle code. DONEQ is therefore a seventeenth latch whose tap is TENDB. TEND
* ends its set two gates before it ends STROBE, so a cut strobe gives it less time than any Q latch
* whose tap was high, and it sets last. Its set stack is narrower than the others', so it needs
* more of a cut strobe still. An uncut strobe sets it with the others. With the detector's DONE at
* the encoder, a zero input at ss_hot decided just before TEND and read MAG 15, because no Q had
* risen yet at TEND.
XBD TENDB DONE STROBE DONEQ VDD VSS nectime_capture_bit set_width=0.15u

* LATCHES
XB1 TAP1 DONE STROBE Q1 VDD VSS nectime_capture_bit
XB2 TAP2 DONE STROBE Q2 VDD VSS nectime_capture_bit
XB3 TAP3 DONE STROBE Q3 VDD VSS nectime_capture_bit
XB4 TAP4 DONE STROBE Q4 VDD VSS nectime_capture_bit
XB5 TAP5 DONE STROBE Q5 VDD VSS nectime_capture_bit
XB6 TAP6 DONE STROBE Q6 VDD VSS nectime_capture_bit
XB7 TAP7 DONE STROBE Q7 VDD VSS nectime_capture_bit
XB8 TAP8 DONE STROBE Q8 VDD VSS nectime_capture_bit
XB9 TAP9 DONE STROBE Q9 VDD VSS nectime_capture_bit
XB10 TAP10 DONE STROBE Q10 VDD VSS nectime_capture_bit
XB11 TAP11 DONE STROBE Q11 VDD VSS nectime_capture_bit
XB12 TAP12 DONE STROBE Q12 VDD VSS nectime_capture_bit
XB13 TAP13 DONE STROBE Q13 VDD VSS nectime_capture_bit
XB14 TAP14 DONE STROBE Q14 VDD VSS nectime_capture_bit
XB15 TAP15 DONE STROBE Q15 VDD VSS nectime_capture_bit
XB16 TAP16 DONE STROBE Q16 VDD VSS nectime_capture_bit
.ends nectime_capture
