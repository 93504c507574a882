nectime code sweep from the trip point
.include channel.inc
.include stimulus/sweep.inc
VSAR TRIP REFSRC DC 0

.control
set num_threads=1
set record = sweep_search.txt
set outp = xch.outp
set outn = xch.outn
let search_stop = 9.5e-9
save clk fbsrc refsrc done tend sign_o mag3 mag2 mag1 mag0 valid xch.outp xch.outn
.endc
.include search.inc

.control
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 100p
linearize
let dvin = fbsrc - refsrc
wrdata sweep.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid
.endc
