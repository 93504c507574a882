* COMPARATOR FIXTURE
.include ../cells/nectime_comp.spice
.include ../cells/nectime_done.spice

* SUPPLIES
* The comparator takes no bias: its latch tail is a switch.
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* CLOCK
* CLK starts low, so the operating point is the reset state.
VCLKSRC CLKSRC 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
XCLKDRIVE CLK CLKSRC VDDB 0 sg13g2_buf_4

* INPUTS
* The including deck puts the search level VSAR between FBSRC and REFSRC.
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k
CREF VREF 0 0.5p
RFB FBSRC VFB 1k
CFB VFB 0 0.5p

* COMPARATOR AND ITS LOADS
XCOMP VDD 0 CLK VFB VREF OUTP OUTN nectime_comp
XDETECT VDD 0 OUTP OUTN DONE SIGN nectime_done
XWIRE_OUTP OUTP 0 cparasitic c=2f
XWIRE_OUTN OUTN 0 cparasitic c=2f
XLOAD_DONE DONE 0 cparasitic c=45f $ 16 capture-latch enables and the DONE wire
XLOAD_SIGN SIGN 0 cparasitic c=5f

.nodeset v(outp)=0 v(outn)=0 v(done)=0 v(xcomp.dip)={vdd} v(xcomp.din)={vdd}

.control
set num_threads=1
set record = offset.txt
set outp = v(outp)
set outn = v(outn)
let first_read = 5.8e-9
let period = 10e-9
* +-16 mV holds ten times the offset row's sigma, and 13 steps reach 4 uV. A
* trip point outside the range fails the search.
let range = 0.016
let steps = 13
let after = 0
save outp outn
.endc
