* CHANNEL FIXTURE
.include ../cells/nectime_channel.spice
.include encoder.inc

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd} $ bench clock driver and bias diode, kept out of the analog power

* REFERENCE CURRENT
* A PMOS mirror from VDD, so IREF is counted in the analog power and has a
* real compliance (about VDD - 0.2 V) where an ideal source would have none.
IBIAS BIASP 0 5u
XMBIAS BIASP BIASP VDDB VDDB sg13_lv_pmos w=4u l=2u ng=1
XMIREF IREF BIASP VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* CLOCK
* The first rise at 5 ns lets each error settle through the pin's RC. The
* offset benches, whose input is DC, take clock_delay=1n to save time.
.param clock_delay=5n
VCLKSRC CLKSRC 0 PULSE(0 {vdd} {clock_delay} 50p 50p 4.95n 10n)
XCLKDRIVE CLK CLKSRC VDDB 0 sg13g2_buf_4

* INPUTS
* Each bench adds VFBSRC from FBSRC to REFSRC, the error it applies.
.param vref=0.6
VREFSRC REFSRC 0 {vref}
RREF REFSRC VREF 1k
CREF VREF 0 0.5p
RFB FBSRC VFB 1k
CFB VFB 0 0.5p

* CHANNEL AND ENCODER
* Reset is released during the first evaluation, after the CLK rise and before
* TEND, so that the first code is loaded without a CLK edge before it.
XCH VDD 0 CLK VFB VREF IREF DONE SIGN Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 TEND nectime_channel
XENC VDD 0 CLK TEND RSTN DONE SIGN Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 SIGN_O MAG3 MAG2 MAG1 MAG0 VALID nectime_encoder
VRST RSTN 0 PWL(0 0 6n 0 6.05n {vdd})

* RESET STATE
* CLK is low at time 0, so the operating point is the reset state: latch
* outputs low, line and replica cleared, capture latches following their low
* taps. Without these the operating point needed gmin or source stepping, or
* ngspice's transient fallback, and a latch could start metastable. The bias
* gate with the cleared line and replica was the smallest set that converged
* at every corner. A renamed node is only a warning in ngspice, so these names
* must follow the cells.
.nodeset v(vdd)={vdd} v(vddb)={vdd} v(biasp)={vdd-0.72} v(iref)={vdd/2+0.05}
.nodeset v(clk)=0 v(done)=0 v(sign)=0 v(tend)=0 v(xch.outp)=0 v(xch.outn)=0
.nodeset v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
.nodeset v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0
.nodeset v(xch.xline.n0)=0 v(xch.xline.n1)=0 v(xch.xline.n2)=0 v(xch.xline.n3)=0 v(xch.xline.n4)=0
.nodeset v(xch.xline.n5)=0 v(xch.xline.n6)=0 v(xch.xline.n7)=0 v(xch.xline.n8)=0 v(xch.xline.n9)=0
.nodeset v(xch.xline.n10)=0 v(xch.xline.n11)=0 v(xch.xline.n12)=0 v(xch.xline.n13)=0 v(xch.xline.n14)=0
.nodeset v(xch.xline.n15)=0 v(xch.xline.n16)=0
.include channel_reset.inc
