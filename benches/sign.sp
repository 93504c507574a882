nectime sign at 5 mV and more, 100 cycles
.include channel.inc
.include stimulus/sign.inc

* ACCURACY
* The default reltol of 1e-3 replaces the project's 1e-4 here, because this
* bench judges signs and the zero bin only, and a run at tt gave the same signs
* at either value for half the CPU time. Codes near a tap edge can move by one.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk fbsrc refsrc done tend sign_o mag3 mag2 mag1 mag0 valid
tran 10p $&stop 0 100p
linearize
let dvin = fbsrc - refsrc
wrdata sign.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid
.endc
