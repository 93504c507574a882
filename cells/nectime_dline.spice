* ONE TAP
* Only the pull-down goes through the VBN device, because the parallel reset clears the line and
* the rising wavefront is the only edge that is timed. The tap pin has its own inverter on MID, so
* the wire and the capture latch stay off the chain.
.subckt nectime_dline_tap IN OUT TAP VDD VSS VBN RSTB
XMPW MID IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ holds MID high until the wavefront arrives
XMNW MID IN SW VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ in series with the reset switch, small gate on the previous OUT
XMNR SW RSTB SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ opens the pull-down during reset, 17 of them on RSTB
XMNS SN VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2 $ wide, so the switches set the fall; an IREF-set tap slows more at ss_cold than the latch does
XMPR MID RSTB VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 $ charges MID alone, so its rise is short
XMPO OUT MID VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 $ skewed high, next tap only, sets t_d with XMNW
XMNO OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak, only for the reset edge
XMPT TAP MID VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ latch input and 5 fF of wire, pin within a tap of OUT
XMNT TAP MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak, only for the reset edge
.ends nectime_dline_tap

* TAP LOAD DUMMY
* The gate of one capture latch input, for the taps that carry no latch.
.subckt nectime_dline_dummy IN VDD VSS
XMN VSS IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends nectime_dline_dummy

* LAUNCH REPLICA
* The comparator's scheme with the same lengths, a switch to VDD as its stage-2 tail and the latch
* devices' own capacitance as the load, and its own detector copy at the detector's sizes. Drawn,
* a small replica carries as much wiring as its own devices: at a quarter of the comparator's
* stage 2 it decided 27 % later than the comparator at every corner, so stage 2 is at about 0.73
* of the comparator's and stage 1 at 0.6 of its tail.
* Side P has two pair units on, side N one unit on and three held off, so with equal gates DIP
* falls four times faster than DIN and the replica decides as the comparator does far above its
* knee. The off units only load DIN.
.subckt nectime_dline_replica VDD VSS CLK AVG SPLIT

* clock buffer
XMPK1 CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNK1 CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPK2 CLKD CLKB VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XMNK2 CLKD CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* stage 1
XMT1 TAIL CLKD VSS VSS sg13_lv_nmos w=0.6u l=0.35u ng=1 $ DIP falls at the comparator's rate against the drawn DI wiring
XMC1 DIP CLKD VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMC2 DIN CLKD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMIA1 DIP AVG TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB1 DIN AVG TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIA2 DIP AVG TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMIB2 DIN VSS TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ held off
XMIB3 DIN VSS TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ held off
XMIB4 DIN VSS TAIL VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ held off

* stage 2 tail
XMSW LAT CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ two thirds of the comparator's switch, in the latch PMOS ratio

* latch
XMLP1 OUTN OUTP LAT VDD sg13_lv_pmos w=2.2u l=0.35u ng=2 $ 0.73 of the comparator's, so the latch outweighs its wiring
XMLP2 OUTP OUTN LAT VDD sg13_lv_pmos w=2.2u l=0.35u ng=2
XMLN1 OUTN OUTP VSS VSS sg13_lv_nmos w=3u l=0.35u ng=1 $ 0.75 of the comparator's
XMLN2 OUTP OUTN VSS VSS sg13_lv_nmos w=3u l=0.35u ng=1
XMR1 OUTP DIP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ 0.67 of the comparator's
XMR2 OUTN DIN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* detector copy
* The sizes of nectime_done, with the SIGN buffers kept as load, so it slows over corners as that does.
XMPH1 HIP OUTP VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMNH1 HIP OUTP VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPH2 HIN OUTN VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMNH2 HIN OUTN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPS1 UPP OUTN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPS2 SPLIT HIP UPP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPS3 UPN OUTP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPS4 SPLIT HIN UPN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNS1 SPLIT HIP MIDA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNS2 SPLIT OUTN MIDA VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMNS3 MIDA HIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNS4 MIDA OUTP VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMNS5 SPLIT HIN MIDB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNS6 SPLIT OUTP MIDB VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMNS7 MIDB HIP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNS8 MIDB OUTN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPG1 SIGNP HIP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNG1 SIGNP HIP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPG2 SIGNN HIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNG2 SIGNN HIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nectime_dline_replica

.subckt nectime_dline VDD VSS CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9
+ TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TEND

* BIAS
* The IREF diode is also VBN for the tap pull-downs.
XMNREF IREF IREF VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1 $ VGS near 0.6 V at 5 uA for mirror accuracy
XCBN IREF VSS cap_cmim w=20u l=20u $ 0.6 pF, holds VBN against the starvers' Cgd kick

* REPLICA INPUT
* Equal resistors from both pins, so the replica's kick reaches the pins as common mode and
* the replica sees the comparator's input common mode.
XRFB VFB AVG VSS rppd w=0.5u l=120u b=0 $ about 62 kOhm, 1.6 % of the error lost in the 1 kOhm source
XRREF VREF AVG VSS rppd w=0.5u l=120u b=0 $ about 62 kOhm, 1.6 % of the error lost in the 1 kOhm source
XCAVG AVG VSS cap_cmim w=15u l=15u $ 0.34 pF, takes the kick locally

XREPLICA VDD VSS CLK AVG REPSPLIT nectime_dline_replica

* LAUNCH
* The detector copy's two output inverters, at the detector's sizes, drive the line directly,
* so no logic delay of its own lies between the replica's decision and LAUNCH.
XMA1P LD1 REPSPLIT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA1N LD1 REPSPLIT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA2P LAUNCH LD1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMA2N LAUNCH LD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* LINE RESET
* The taps are cleared in parallel while CLK is low. Each tap opens its own pull-down, so the
* reset PMOS never fights the VBN device and MID rises in a few tens of ps.
XMSN1 RSTN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSP1 RSTN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSN2 RSTB RSTN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 22 reset pairs, about 30 fF
XMSP2 RSTB RSTN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1

* LINE
XT0 LAUNCH N0 S0 VDD VSS IREF RSTB nectime_dline_tap $ dummy before tap 1
XD0 S0 VDD VSS nectime_dline_dummy
XT1 N0 N1 TAP1 VDD VSS IREF RSTB nectime_dline_tap
XT2 N1 N2 TAP2 VDD VSS IREF RSTB nectime_dline_tap
XT3 N2 N3 TAP3 VDD VSS IREF RSTB nectime_dline_tap
XT4 N3 N4 TAP4 VDD VSS IREF RSTB nectime_dline_tap
XT5 N4 N5 TAP5 VDD VSS IREF RSTB nectime_dline_tap
XT6 N5 N6 TAP6 VDD VSS IREF RSTB nectime_dline_tap
XT7 N6 N7 TAP7 VDD VSS IREF RSTB nectime_dline_tap
XT8 N7 N8 TAP8 VDD VSS IREF RSTB nectime_dline_tap
XT9 N8 N9 TAP9 VDD VSS IREF RSTB nectime_dline_tap
XT10 N9 N10 TAP10 VDD VSS IREF RSTB nectime_dline_tap
XT11 N10 N11 TAP11 VDD VSS IREF RSTB nectime_dline_tap
XT12 N11 N12 TAP12 VDD VSS IREF RSTB nectime_dline_tap
XT13 N12 N13 TAP13 VDD VSS IREF RSTB nectime_dline_tap
XT14 N13 N14 TAP14 VDD VSS IREF RSTB nectime_dline_tap
XT15 N14 N15 TAP15 VDD VSS IREF RSTB nectime_dline_tap
XT16 N15 N16 TAP16 VDD VSS IREF RSTB nectime_dline_tap

* GUARD
* Gates in the order of the capture path, each standing in for one stage of it: the strobe
* NAND, the strobe driver and a latch's set stack. TEND thus comes after tap 16 by at least the
* time a strobe takes to set a latch, and slows with it over corners.
XMG1P G1 N16 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMG1N G1 N16 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ a third of the strobe NAND's three-high stack
XMG2P G2 G1 VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1 $ strobe driver, scaled to the one gate it drives here
XMG2N G2 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMG3P G3 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak, as the latch keeper
XMG3N G3 G2 VSS VSS sg13_lv_nmos w=0.4u l=0.26u ng=1 $ two-high set stack

* TEND
XMEP TEND G3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 10 fF of flip-flop clock pins
XMEN TEND G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nectime_dline
