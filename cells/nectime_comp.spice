.subckt nectime_comp VDD VSS CLK INP INN VBL OUTP OUTN

* CLOCK BUFFER
XMPK1 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the shared clock pin
XMNK1 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the shared clock pin
XMPK2 CLKD CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 3.5 um of stage-1 gates, edge well under t_0
XMNK2 CLKD CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 3.5 um of stage-1 gates, edge well under t_0

* STAGE 1 TAIL AND PRECHARGE
* The tail is kept small on purpose. With a 4 um tail, DIP and DIN reached
* ground before the current-limited latch had started, and kickback through
* the reset devices then decided +50 mV the wrong way.
XMT1 TAIL CLKD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ slow enough that DIP-DIN survives into stage 2
XMC1 DIP CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge well inside 5 ns reset
XMC2 DIN CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge well inside 5 ns reset

* INPUT PAIR
* Units are listed in placement order ABBA ABBA ... (A on INP, B on INN), a
* common-centroid row, so a linear gradient cancels between the two sides.
XMIA1 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ 10 units, 22 um^2 a side for offset, ng=2 halves DI drain area
XMIB1 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ 10 units, 22 um^2 a side for offset, ng=2 halves DI drain area
XMIB2 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA2 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA3 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB3 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB4 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA4 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA5 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB5 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB6 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA6 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA7 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB7 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB8 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA8 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA9 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB9 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIB10 DIN INN TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit
XMIA10 DIP INP TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ unit

* STAGE 2 TAIL
* Each unit copies the delay line's VBL diode (10 uA). Keep the latch's
* headroom as it is. At 1.08 V the units leave saturation near mid-rail, and
* the lost current slows the latch about as much as the slow corners slow
* the line.
XMS1 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMS2 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMS3 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMS4 SRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the VBL mirror
XMSW LAT CLKB SRC VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.52 um^2, low drop at 40 uA

* LATCH
XMLP1 OUTN OUTP LAT VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 0.52 um^2, wide for low VSG so the tail source keeps headroom
XMLP2 OUTP OUTN LAT VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 0.52 um^2, wide for low VSG so the tail source keeps headroom
XMLN1 OUTN OUTP VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 $ 0.5 um^2 for offset, metastable point near 0.45 V
XMLN2 OUTP OUTN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 $ 0.5 um^2 for offset, metastable point near 0.45 V

* RESET AND INJECTION
XMR1 OUTP DIP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ 0.5 um^2, releases OUTP as DIP falls
XMR2 OUTN DIN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ 0.5 um^2, releases OUTN as DIN falls

* LATCH LOAD
XCLP OUTP VSS cap_cmim w=3.9u l=3.9u $ about 23 fF, tau about 2.2 t_d at every corner
XCLN OUTN VSS cap_cmim w=3.9u l=3.9u $ about 23 fF, tau about 2.2 t_d at every corner

.ends nectime_comp
