nectime ramp through zero, whole channel with its encoder
.include channel.inc
.include stimulus/ramp.inc

* ACCURACY
* The default reltol of 1e-3 replaces the project's 1e-4 here, because the
* function rows judge VALID, signs and the order of the codes. At tt it gave
* the same VALID and signs as 1e-4 in all 33 cycles, and five codes one higher
* with their order kept, in 171 s against 410 s.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk fbsrc refsrc done tend sign_o mag3 mag2 mag1 mag0 valid
tran 10p $&stop 0 100p
linearize
let dvin = fbsrc - refsrc
wrdata ramp.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid
.endc
