nectime latency at +1, 0 and -1 mV
.include channel.inc
.include stimulus/latency.inc

* ACCURACY
* The project's reltol of 1e-4 holds here. At 1e-3 a zero input at ss_cold
* decided as an input of about 20 uV would, on tap 15, and read MAG 1.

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
