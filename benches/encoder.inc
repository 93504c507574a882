.subckt nectime_encoder VDD VSS CLK TEND RSTN DONE SIGN
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ SIGN_O MAG3 MAG2 MAG1 MAG0 VALID

* INPUT BRIDGES
* Levels are taken from the corner's vdd parameter and referred to VSS. VDD is
* kept as a port for the channel's wiring only.
Ainputs [%vd(CLK VSS) %vd(TEND VSS) %vd(RSTN VSS) %vd(DONE VSS) %vd(SIGN VSS)
+ %vd(Q16 VSS) %vd(Q15 VSS) %vd(Q14 VSS) %vd(Q13 VSS) %vd(Q12 VSS) %vd(Q11 VSS)
+ %vd(Q10 VSS) %vd(Q9 VSS) %vd(Q8 VSS) %vd(Q7 VSS) %vd(Q6 VSS) %vd(Q5 VSS)
+ %vd(Q4 VSS) %vd(Q3 VSS) %vd(Q2 VSS) %vd(Q1 VSS)]
+ [clk_bit tend_bit rstn_bit done_bit sign_bit
+ q16_bit q15_bit q14_bit q13_bit q12_bit q11_bit q10_bit q9_bit
+ q8_bit q7_bit q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit] encoder_in
.model encoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ENCODER
* $ROOT is replaced by the sign-off tool. A hand run needs a copy with the path filled in.
* The first node of each bracket is the MSB of the wrapper's vector, so the order
* here is {clk, tend, rst_n, done, sign, q[15:0]} and {sign_o, mag[3:0], valid}.
Aencoder [clk_bit tend_bit rstn_bit done_bit sign_bit
+ q16_bit q15_bit q14_bit q13_bit q12_bit q11_bit q10_bit q9_bit
+ q8_bit q7_bit q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit]
+ [sign_o_bit mag3_bit mag2_bit mag1_bit mag0_bit valid_bit] encoder_logic
* d_cosim posts every batch of encoder outputs in the call that made it, and a second batch
* in the same call marks the ports it did not change as unchanged, which dropped the first
* batch's change (MAG3 or SIGN_O low over a clean thermometer). A delay shorter than a time
* step makes it cut the step at each batch, so no call carries two. 1 ps stopped the ss_cold
* sweep with 'timestep too small', and 20 ps and 100 ps both lost changes.
.model encoder_logic d_cosim simulation="$ROOT/build/cosim/nectime_cosim.so" delay=2p

* OUTPUT BRIDGES
Aoutputs [sign_o_bit mag3_bit mag2_bit mag1_bit mag0_bit valid_bit]
+ [%vd(SIGN_O VSS) %vd(MAG3 VSS) %vd(MAG2 VSS) %vd(MAG1 VSS) %vd(MAG0 VSS) %vd(VALID VSS)]
+ encoder_out
.model encoder_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

.ends
