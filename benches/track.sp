nectime tracking of the latch time constant against the tap delay
.include channel.inc

* ERRORS
* 300 and 100 mV give t_sat and the knee, 1 to 20 mV the law. Each 1 mV cycle follows 50 mV of
* the other sign, so a trip point that moves with the history of the input shows as a wrong sign.
VFBSRC FBSRC REFSRC PWL(
+ 0 0.3 1.0000e-08 0.3 1.0100e-08 -0.3 2.0000e-08 -0.3
+ 2.0100e-08 0.1 3.0000e-08 0.1 3.0100e-08 -0.1 4.0000e-08 -0.1
+ 4.0100e-08 0.02 5.0000e-08 0.02 5.0100e-08 -0.02 6.0000e-08 -0.02
+ 6.0100e-08 0.01 7.0000e-08 0.01 7.0100e-08 -0.01 8.0000e-08 -0.01
+ 8.0100e-08 0.005 9.0000e-08 0.005 9.0100e-08 -0.005 1.0000e-07 -0.005
+ 1.0010e-07 0.002 1.1000e-07 0.002 1.1010e-07 -0.002 1.2000e-07 -0.002
+ 1.2010e-07 -0.05 1.3000e-07 -0.05 1.3010e-07 0.001 1.4000e-07 0.001
+ 1.4010e-07 0.05 1.5000e-07 0.05 1.5010e-07 -0.001 1.6000e-07 -0.001
+ 1.6010e-07 0 1.7000e-07 0 1.7010e-07 0 )
.csparam stop=1.8500e-07

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk fbsrc refsrc done sign tend xch.decided xch.xline.launch xch.tap1 xch.tap16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
tran 10p $&stop 0 100p
linearize
let dvin = fbsrc - refsrc
let tap_first = xch.tap1
let tap_last = xch.tap16
let decided = xch.decided
let launch = xch.xline.launch
wrdata track.txt clk dvin done sign tend decided launch tap_first tap_last q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
.endc
