* SUPPLY
VDD VDD 0 {vdd}

* DONE DRIVER
* The detector's DONE buffer and its 20 fF wire to the strobe and the latches.
XMPD1 DONEB SPLIT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND1 DONEB SPLIT 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPD2 DECIDED DONEB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMND2 DECIDED DONEB 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XWIRE_DECIDED DECIDED 0 cparasitic c=20f

* TEND DRIVER
* The line's TEND gates, its 5 fF wire and the clock pin of the VALID flip-flop.
XMEP1 TENDB STROBETAP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN1 TENDB STROBETAP 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP2 TEND TENDB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMEN2 TEND TENDB 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XWIRE_TEND TEND 0 cparasitic c=5f
XVALID VALID TEND VDD VDD VDD 0 sg13g2_dfrbpq_1

* TAPS
* Every tap is high before the decision, held by the line's tap-pin inverter
* through 5 fF of wire.
XTAPP1 TAP1 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP2 TAP2 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP3 TAP3 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP4 TAP4 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP5 TAP5 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP6 TAP6 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP7 TAP7 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP8 TAP8 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP9 TAP9 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP10 TAP10 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP11 TAP11 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP12 TAP12 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP13 TAP13 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP14 TAP14 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP15 TAP15 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPP16 TAP16 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTAPN1 TAP1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN2 TAP2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN3 TAP3 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN4 TAP4 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN5 TAP5 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN6 TAP6 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN7 TAP7 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN8 TAP8 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN9 TAP9 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN10 TAP10 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN11 TAP11 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN12 TAP12 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN13 TAP13 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN14 TAP14 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN15 TAP15 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XTAPN16 TAP16 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWIRE_TAP1 TAP1 0 cparasitic c=5f
XWIRE_TAP2 TAP2 0 cparasitic c=5f
XWIRE_TAP3 TAP3 0 cparasitic c=5f
XWIRE_TAP4 TAP4 0 cparasitic c=5f
XWIRE_TAP5 TAP5 0 cparasitic c=5f
XWIRE_TAP6 TAP6 0 cparasitic c=5f
XWIRE_TAP7 TAP7 0 cparasitic c=5f
XWIRE_TAP8 TAP8 0 cparasitic c=5f
XWIRE_TAP9 TAP9 0 cparasitic c=5f
XWIRE_TAP10 TAP10 0 cparasitic c=5f
XWIRE_TAP11 TAP11 0 cparasitic c=5f
XWIRE_TAP12 TAP12 0 cparasitic c=5f
XWIRE_TAP13 TAP13 0 cparasitic c=5f
XWIRE_TAP14 TAP14 0 cparasitic c=5f
XWIRE_TAP15 TAP15 0 cparasitic c=5f
XWIRE_TAP16 TAP16 0 cparasitic c=5f

* DEVICE UNDER TEST
XCAPTURE VDD 0 DECIDED TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 DONEQ nectime_capture

* ENCODER INPUTS
* 5 fF of wire and one gate input on every latch output.
XWIRE_Q1 Q1 0 cparasitic c=5f
XWIRE_Q2 Q2 0 cparasitic c=5f
XWIRE_Q3 Q3 0 cparasitic c=5f
XWIRE_Q4 Q4 0 cparasitic c=5f
XWIRE_Q5 Q5 0 cparasitic c=5f
XWIRE_Q6 Q6 0 cparasitic c=5f
XWIRE_Q7 Q7 0 cparasitic c=5f
XWIRE_Q8 Q8 0 cparasitic c=5f
XWIRE_Q9 Q9 0 cparasitic c=5f
XWIRE_Q10 Q10 0 cparasitic c=5f
XWIRE_Q11 Q11 0 cparasitic c=5f
XWIRE_Q12 Q12 0 cparasitic c=5f
XWIRE_Q13 Q13 0 cparasitic c=5f
XWIRE_Q14 Q14 0 cparasitic c=5f
XWIRE_Q15 Q15 0 cparasitic c=5f
XWIRE_Q16 Q16 0 cparasitic c=5f
XWIRE_DONEQ DONEQ 0 cparasitic c=5f
XIN1 QB1 Q1 VDD 0 sg13g2_inv_1
XIN2 QB2 Q2 VDD 0 sg13g2_inv_1
XIN3 QB3 Q3 VDD 0 sg13g2_inv_1
XIN4 QB4 Q4 VDD 0 sg13g2_inv_1
XIN5 QB5 Q5 VDD 0 sg13g2_inv_1
XIN6 QB6 Q6 VDD 0 sg13g2_inv_1
XIN7 QB7 Q7 VDD 0 sg13g2_inv_1
XIN8 QB8 Q8 VDD 0 sg13g2_inv_1
XIN9 QB9 Q9 VDD 0 sg13g2_inv_1
XIN10 QB10 Q10 VDD 0 sg13g2_inv_1
XIN11 QB11 Q11 VDD 0 sg13g2_inv_1
XIN12 QB12 Q12 VDD 0 sg13g2_inv_1
XIN13 QB13 Q13 VDD 0 sg13g2_inv_1
XIN14 QB14 Q14 VDD 0 sg13g2_inv_1
XIN15 QB15 Q15 VDD 0 sg13g2_inv_1
XIN16 QB16 Q16 VDD 0 sg13g2_inv_1
XINDONE DONEQB DONEQ VDD 0 sg13g2_inv_1

* OPERATING POINT
* With DONE low and the latch clear, the node between the keeper's two pull-down devices has
* both of them off, and the operating point failed to converge in 2 of 60 mismatch samples.
.nodeset v(xcapture.xbd.kn)=0 v(xcapture.xb1.kn)=0 v(xcapture.xb2.kn)=0 v(xcapture.xb3.kn)=0
.nodeset v(xcapture.xb4.kn)=0 v(xcapture.xb5.kn)=0 v(xcapture.xb6.kn)=0 v(xcapture.xb7.kn)=0
.nodeset v(xcapture.xb8.kn)=0 v(xcapture.xb9.kn)=0 v(xcapture.xb10.kn)=0 v(xcapture.xb11.kn)=0
.nodeset v(xcapture.xb12.kn)=0 v(xcapture.xb13.kn)=0 v(xcapture.xb14.kn)=0 v(xcapture.xb15.kn)=0
.nodeset v(xcapture.xb16.kn)=0
