nectime offset search with a known 3 mV source in series with INP
.include ../../benches/comparator.inc

* The known source sits on the source side of the 1 kOhm, which carries no DC
* current, so it adds exactly -3 mV to INP. The search must move by +3 mV.
VSAR FBSRC KNOWN DC 0
VKNOWN KNOWN REFSRC DC -3m

.include ../../benches/search.inc
