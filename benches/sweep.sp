nectime code sweep from the trip point found in continuous operation
.include channel.inc
.include stimulus/sweep.inc
VSAR TRIP REFSRC DC 0

* SEARCH
* The first read comes 4.8 ns after the first CLK rise, just before its fall.
* At the nominal corner the trip point lies well inside +-2 mV (the trip_mean
* row holds it to 0.3 mV), so eight steps reach 16 uV, and a trip point outside
* the range fails the search.
.control
set num_threads=1
set record = sweep_search.txt
set outp = xch.outp
set outn = xch.outn
let first_read = 9.8e-9
let period = 10e-9
let range = 0.002
let steps = 8
let after = stop - first_read - (search - 1) * period
save clk fbsrc refsrc done tend sign_o mag3 mag2 mag1 mag0 valid xch.outp xch.outn
.endc
.include search.inc

* SWEEP AND RECOVERY
* The transient runs on from the last check with VSAR at the trip point. VSAR
* goes back to zero just before the CLK fall that starts the recovery cycles,
* so those read their errors from the nominal trip point.
.control
let recovery_read = first_read + (cycles - recovery - 1) * period
stop when time > $&recovery_read
resume
alter vsar dc = 0
delete all
resume

set wr_singlescale
set wr_vecnames
linearize
let dvin = fbsrc - refsrc
wrdata sweep.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid
.endc
