.subckt nectime_done VDD VSS OUTP OUTN DONE SIGN

* SPLIT INPUT STAGES
* Each NMOS has its source on the other latch output, so it conducts only when
* the pair has split by more than a threshold (OUTP - OUTN > VTN). A pair at
* mid-rail or rising in common mode leaves both off and draws no current.
XMPP HIPB OUTP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ skewed strong, trip near 0.6 VDD with OUTN low
XMNP HIPB OUTP OUTN VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ source on OUTN makes it differential
XMPN HINB OUTN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same as the OUTP side
XMNN HINB OUTN OUTP VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ same as the OUTP side

* XOR OF THE TWO SPLITS
XMPX1 SPLIT HIPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ either side low raises SPLIT
XMPX2 SPLIT HINB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ either side low raises SPLIT
XMNX1 SPLIT HIPB MIDX VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, held low while neither fired
XMNX2 MIDX HINB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, held low while neither fired

* DONE BUFFER TREE
XMPD1 DONEB SPLIT VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ fanout about 4 toward the last stage
XMND1 DONEB SPLIT VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ fanout about 4 toward the last stage
XMPD2 DONE DONEB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 $ 16 latch enables and wire, about 70 fF
XMND2 DONE DONEB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 16 latch enables and wire, about 70 fF

* SIGN BUFFER AND DUMMY
XMPG1 SIGN HIPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the encoder input
XMNG1 SIGN HIPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the encoder input
XMPG2 SIGND HINB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ dummy, loads HINB like HIPB
XMNG2 SIGND HINB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy, loads HINB like HIPB

.ends nectime_done
