.subckt nectime_comp VDD VSS CLK INP INN OUTP OUTN

* CLOCK BUFFER
XMPK1 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the shared clock pin
XMNK1 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ fast CLKB fall, it opens the latch tail
XMPK2 CLKD CLKB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ fast CLKD rise into the stage-1 tail and precharge gates
XMNK2 CLKD CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ CLKD falls in reset, time to spare

* STAGE 1 TAIL AND PRECHARGE
* The tail sets the handover gain. A weak tail lets DIP and DIN fall slowly,
* so the reset devices stay in their sensitive range for longer and the latch
* starts from a larger imbalance. A 1.5 um tail at L = 0.13 um gave a
* handover gain below 1 and 11 to 25 mV of offset.
XMT1 TAIL CLKD VSS VSS sg13_lv_nmos w=1u l=0.35u ng=1 $ DI fall of about 0.5 ns at tt
XMC1 DIP CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge well inside 5 ns reset
XMC2 DIN CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge well inside 5 ns reset

* INPUT PAIR
* Two rows of ten units (A on INP, B on INN), listed in placement order:
* ABBAABBAAB over BAABBAABBA. Both sides share one centroid, and the mirror
* between the rows maps A onto B, so DIP and DIN can be drawn alike.
XMIA1 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ 10 units, 22 um^2 a side for offset, ng=2 halves DI drain area
XMIB1 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ 10 units, 22 um^2 a side for offset, ng=2 halves DI drain area
XMIB2 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA2 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA3 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB3 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB4 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA4 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA5 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB5 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2

XMIB6 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA6 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA7 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB7 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB8 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA8 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA9 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB9 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB10 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA10 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2

* STAGE 2 TAIL
* A switch to VDD, not a current source. While the outputs are low the latch
* PMOS see nearly all of VDD and charge them several times faster than the
* 40 uA VBL tail did; at the metastable level they see little, so the climb
* current is well above the regeneration current (the climb of the current
* source took 1.6 of 2.15 ns at tt). t_sat at 300 mV: 0.84 ns at tt and
* 1.33 ns at ss_hot on the schematic, against 1.67 and 2.17 ns before.
XMSW LAT CLKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 $ low drop, so the latch PMOS and not the switch set the climb

* LATCH
* The latch devices' own capacitance is the load (no MIM). With the switched
* tail the PMOS width sets the crowbar current at the metastable level: at
* 6 um the comparator took 68 uW at tt (mixed input) and 83 uW with a zero
* input, at 3 um 61 and 72 uW, with t_sat 0.08 ns longer.
XMLP1 OUTN OUTP LAT VDD sg13_lv_pmos w=3u l=0.35u ng=2 $ 1.05 um^2, L off minimum against the roll-off spread
XMLP2 OUTP OUTN LAT VDD sg13_lv_pmos w=3u l=0.35u ng=2 $ 1.05 um^2, L off minimum against the roll-off spread
XMLN1 OUTN OUTP VSS VSS sg13_lv_nmos w=4u l=0.35u ng=1 $ 1.4 um^2, metastable point near 0.38 V at tt
XMLN2 OUTP OUTN VSS VSS sg13_lv_nmos w=4u l=0.35u ng=1 $ 1.4 um^2, metastable point near 0.38 V at tt

* RESET AND INJECTION
* Strong reset devices hand over a larger imbalance. At 1 um and 1.5 um wide
* the offset sigma rose to 3.3 and 2.1 mV.
XMR1 OUTP DIP VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 $ 1.5 um^2, releases OUTP as DIP falls
XMR2 OUTN DIN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 $ 1.5 um^2, releases OUTN as DIN falls

.ends nectime_comp
