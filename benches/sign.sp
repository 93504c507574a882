nectime sign at 5 mV and more, 100 cycles
.include channel.inc
.include stimulus/sign.inc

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
