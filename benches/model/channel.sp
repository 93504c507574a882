nectime model comparison: the whole channel from the trip point found in continuous operation
.include "SIGNOFF_HEADER"
.include "SIGNOFF_NETLIST"
.include "PDK_STDCELL"
.include "channel_fixture.inc"
.include "channel_stimulus.inc"
VSAR TRIP REFSRC DC 0

* SEARCH
* The channel's trip point lies within 0.03 mV of the comparator run's at every corner, so
* three steps over +-0.3 mV around it are enough.
.control
set num_threads=1
option reltol=RELTOL trtol=1
set record = search.txt
set outp = xch.outp
set outn = xch.outn
let first_read = 9.8e-9
let period = 10e-9
let center = SEARCH_CENTER
let range = SEARCH_RANGE
let steps = SEARCH_STEPS
let after = stop - first_read - (steps - 1) * period
save clk fbsrc refsrc done tend sign_o mag3 mag2 mag1 mag0 valid xch.outp xch.outn
.endc
.include "ROOT/benches/model/search.inc"

* SWEEP
.control
resume
set wr_singlescale
set wr_vecnames
linearize
let dvin = fbsrc - refsrc
wrdata channel.txt clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid
.endc
.end
