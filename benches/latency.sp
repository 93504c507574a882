nectime latency at +1, 0 and -1 mV
.include channel.inc
.include stimulus/latency.inc

* ACCURACY
* The default reltol of 1e-3 replaces the project's 1e-4 here, because this
* bench judges signs, the zero bin and a ready time against 5 ns. A run at tt
* gave the same outputs at either value for half the CPU time.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk fbsrc refsrc done tend sign_o mag3 mag2 mag1 mag0 valid
tran 10p $&stop 0 100p
linearize
let dvin = fbsrc - refsrc
wrdata latency.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid
.endc
