nectime input offset by successive approximation
.include channel.inc
VSAR FBSRC REFSRC DC 0

.control
set num_threads=1
set record = offset.txt
set outp = xch.outp
set outn = xch.outn
save xch.outp xch.outn
.endc
.include search.inc
