nectime tracking of the latch time constant against the tap delay
.include channel.inc
.include stimulus/track.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk fbsrc refsrc done tend xch.tap1 xch.tap16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 
tran 10p $&stop 0 100p
linearize
let dvin = fbsrc - refsrc
let tap_first = xch.tap1
let tap_last = xch.tap16
wrdata track.txt clk dvin done tend tap_first tap_last q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 
.endc
