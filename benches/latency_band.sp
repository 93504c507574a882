nectime latency over the zero band, from the encoder inputs and the routed decode
.include channel.inc
.include stimulus/latency_band.inc

* TIME STEP
* The largest step equals the 10 ps print step, so every crossing of VDD/2 lies between
* two computed points at most 10 ps apart. With the 100 ps of the other benches a latch
* that settles slowly after a late strobe is drawn as a chord up to 100 ps long. A
* six-cycle copy at ss_cold took 93 s with the short step and 76 s with 100 ps.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk fbsrc refsrc done tend sign sign_o mag3 mag2 mag1 mag0 valid q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
tran 10p $&stop 0 10p
linearize
let dvin = fbsrc - refsrc
wrdata latency_band.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid sign q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
.endc
