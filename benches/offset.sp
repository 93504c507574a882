nectime input offset by successive approximation in one transient
.include comparator.inc
VSAR FBSRC REFSRC DC 0
.include search.inc
