nectime model fit: comparator and done detector, decision time against input
.include "SIGNOFF_HEADER"
.include "SIGNOFF_NETLIST"
.include "PDK_STDCELL"

* SUPPLIES
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd} $ bench clock driver

* CLOCK
* The channel's clock driver, so CLK has the edge that the channel sees.
VCLKSRC CLKSRC 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
XCLKDRIVE CLK CLKSRC VDDB 0 sg13g2_buf_4

* INPUTS
* A warm-up cycle, then 300 mV and 50 mV down to 1 mV, alternating in sign. Each level is
* applied at the CLK fall before its cycle and settles through the pin's RC in the reset phase.
VREFSRC REFSRC 0 0.6
VERR FBSRC REFSRC PWL(0 -0.05
+ 10.05n -0.05 10.1n 0.3 20.05n 0.3 20.1n -0.3
+ 30.05n -0.3 30.1n 0.05 40.05n 0.05 40.1n -0.05
+ 50.05n -0.05 50.1n 0.02 60.05n 0.02 60.1n -0.02
+ 70.05n -0.02 70.1n 0.01 80.05n 0.01 80.1n -0.01
+ 90.05n -0.01 90.1n 0.005 100.05n 0.005 100.1n -0.005
+ 110.05n -0.005 110.1n 0.002 120.05n 0.002 120.1n -0.002
+ 130.05n -0.002 130.1n 0.001 140.05n 0.001 140.1n -0.001)
RREF REFSRC VREF 1k
CREF VREF 0 0.5p
RFB FBSRC VFB 1k
CFB VFB 0 0.5p

* BLOCKS
* The line and the capture latches are in place, as in the channel: the replica's resistors and
* kick on the pins, the line's share of CLK and the latches set by running taps all move the
* decision. Without them the comparator decided 4 to 28 ps earlier than in the channel at
* ff_cold, from 50 mV down to 1 mV, and the model read one code above the channel.
IREF VDD IREF 5u $ as in the line run
XCOMP VDD 0 CLK VFB VREF OUTP OUTN nectime_comp
XDETECT VDD 0 OUTP OUTN DECIDED SIGN nectime_done
XLINE VDD 0 CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TEND nectime_dline
XCAPTURE VDD 0 DECIDED TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 DONEQ nectime_capture

* WIRE ESTIMATES
* The channel's own estimates on the same routes.
XWIRE_DECIDED DECIDED 0 cparasitic c=20f
XWIRE_OUTP OUTP 0 cparasitic c=2f
XWIRE_OUTN OUTN 0 cparasitic c=2f
CSIGN SIGN 0 5f $ encoder input
.include "ROOT/benches/model/loads.inc"

.nodeset v(outp)=0 v(outn)=0 v(decided)=0 v(doneq)=0 v(clk)=0 v(iref)={vdd/2+0.05}
.include "line_reset.inc"

.control
set num_threads=1
option reltol=RELTOL trtol=1
save clk fbsrc refsrc decided sign outp outn
tran 10p 155n 0 100p
set wr_singlescale
set wr_vecnames
linearize
let dvin = fbsrc - refsrc
wrdata comp.txt clk dvin decided sign outp outn
.endc
.end
