.subckt nectime_comp VDD VSS CLK INP INN VBL OUTP OUTN

* CLOCK BUFFER
XMPK1 CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ light load on the shared clock pin
XMNK1 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the shared clock pin
XMPK2 CLKD CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ drives stage-1 tail and precharge
XMNK2 CLKD CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ drives stage-1 tail and precharge

* STAGE 1 TAIL AND PRECHARGE
XMT1 TAIL CLKD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ sets stage-1 current, so integration time and gain
XMC1 DIP CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge well inside 5 ns reset
XMC2 DIN CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge well inside 5 ns reset

* INPUT PAIR
* Units are listed in placement order ABBA ABBA ... (A on INP, B on INN), a
* common-centroid row, so a linear gradient cancels between the two sides.
XMIA1 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ 10 units, 22 um^2 a side for offset
XMIB1 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ 10 units, 22 um^2 a side for offset
XMIB2 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA2 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA3 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB3 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB4 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA4 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA5 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB5 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB6 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA6 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA7 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB7 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB8 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA8 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA9 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB9 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIB10 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit
XMIA10 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=1 $ unit

* STAGE 2 TAIL
* Each unit copies the delay line's VBL diode (10 uA), so tau tracks t_d.
XMS1 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMS2 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMS3 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMS4 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMSW LAT CLKB SRC VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ low drop keeps the source saturated

* LATCH
XMLP1 OUTN OUTP LAT VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.5 um^2 for offset, short for gm
XMLP2 OUTP OUTN LAT VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.5 um^2 for offset, short for gm
XMLN1 OUTN OUTP VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 $ 0.5 um^2 for offset, short for gm
XMLN2 OUTP OUTN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 $ 0.5 um^2 for offset, short for gm

* RESET AND INJECTION
XMR1 OUTP DIP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ holds OUTP low against the tail until DIP falls
XMR2 OUTN DIN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ holds OUTN low against the tail until DIN falls

.ends nectime_comp
