nectime input offset by successive approximation
.include channel.inc
.param clock_delay=1n
VSAR FBSRC REFSRC DC 0

.control
set num_threads=1
set record = offset.txt
set outp = xch.outp
set outn = xch.outn
let search_stop = 5.5e-9
save xch.outp xch.outn
.endc
.include search.inc
