.subckt nectime_done VDD VSS OUTP OUTN DONE SIGN

* HIGH-SIDE INPUT INVERTERS
* A short NMOS (VTN near 0.5 V) sits below threshold at the latch's metastable
* common mode (about 0.45 V), which limits a pair held there to a few uA. It is
* not stacked because a floating stack node keeps the last decision and loads
* the two latch outputs unequally in the next cycle.
XMPH1 HIP OUTP VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 $ skewed up, trip above VDD/2
XMNH1 HIP OUTP VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ short L for a high VTN, narrow for low crowbar
XMPH2 HIN OUTN VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 $ same as the OUTP side
XMNH2 HIN OUTN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ same as the OUTP side

* SPLIT GATE
* SPLIT = (OUTP high and OUTN low) or (OUTN high and OUTP low). Each pull-up
* path needs one high-side inverter low, so the common-mode rise of the pair
* never opens it, and the strong NMOS on the other output holds SPLIT low
* until that output is below about 0.3 VDD. The PMOS gated by a latch output
* has its source on VDD, so its gate load on the latch is the same every cycle.
XMPS1 UPP OUTN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ weak against the OUTN pull-downs
XMPS2 SPLIT HIP UPP VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ enabled once OUTP passes the high trip
XMPS3 UPN OUTP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ weak against the OUTP pull-downs
XMPS4 SPLIT HIN UPN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ enabled once OUTN passes the high trip

* The pull-down is split in two halves with the stack order swapped, so OUTP
* and OUTN see the same load and the detector adds no offset.
XMNS1 SPLIT HIP MIDA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ off only when OUTP is high
XMNS2 SPLIT OUTN MIDA VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ pulls the trip point on OUTN low
XMNS3 MIDA HIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ off only when OUTN is high
XMNS4 MIDA OUTP VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ pulls the trip point on OUTP low
XMNS5 SPLIT HIN MIDB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ mirror half of XMNS3
XMNS6 SPLIT OUTP MIDB VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ mirror half of XMNS4
XMNS7 MIDB HIP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ mirror half of XMNS1
XMNS8 MIDB OUTN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ mirror half of XMNS2

* DONE BUFFER TREE
* Both stages are skewed for the rising DONE. The falling edge comes in the
* reset phase, where there is time to spare.
XMPD1 DONEB SPLIT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, DONEB only rises at reset
XMND1 DONEB SPLIT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout about 4 into the last stage
XMPD2 DONE DONEB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ 16 capture-latch enables and wire, about 45 fF
XMND2 DONE DONEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum gate load, DONE only falls at reset

* SIGN BUFFER AND DUMMY
XMPG1 SIGN HIP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the encoder input
XMNG1 SIGN HIP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the encoder input
XMPG2 SIGND HIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ dummy, loads HIN like HIP
XMNG2 SIGND HIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy, loads HIN like HIP

.ends nectime_done
