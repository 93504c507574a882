nectime offset search with a known 3 mV source in series with INP
.include ../../benches/channel.inc
.param clock_delay=1n

* The known source sits on the source side of the 1 kOhm, which carries no DC
* current, so it adds exactly -3 mV to INP. The search must move by +3 mV.
VSAR FBSRC KNOWN DC 0
VKNOWN KNOWN REFSRC DC -3m

.control
set num_threads=1
set record = offset.txt
set outp = xch.outp
set outn = xch.outn
let search_stop = 5.5e-9
save xch.outp xch.outn
.endc
.include ../../benches/search.inc
