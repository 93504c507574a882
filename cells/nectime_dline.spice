* ONE TAP
* Only the pull-down is starved, because the parallel reset clears the line and the rising
* wavefront at OUT is the only edge that is timed. OUT drives the next tap and its capture latch.
.subckt nectime_dline_tap IN OUT VDD VSS VSSL VBN RSTB
XMPW MID IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ holds MID high until the wavefront arrives
XMNW MID IN SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ wide enough that the starver sets the fall
XMNS SN VBN VSSL VSS sg13_lv_nmos w=4u l=1u ng=1 $ 8x the IREF diode, about 80 uA
XMPR MID RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears MID with the footer off
XMPO OUT MID VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ skewed high, next tap, latch and 5 fF of wire
XMNO OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak, only for the reset edge
.ends nectime_dline_tap

* TAP LOAD DUMMY
* Same gates as one capture latch input, for the taps that carry no latch.
.subckt nectime_dline_dummy IN VDD VSS
XMP DRAIN IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN DRAIN IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nectime_dline_dummy

.subckt nectime_dline VDD VSS CLK VREF IREF VBL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TEND

* BIAS
* The IREF diode is also VBN. The starvers mirror it 8:1 at the same L.
XMNREF IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ VGS near 0.6 V at 10 uA for mirror accuracy
XCBN IREF VSS cap_cmim w=20u l=20u $ 0.6 pF, holds VBN against the starvers' Cgd kick

* VBL branch
* Its own branch and decoupling, so the latch tail kick lands here and not on VBN.
XMNL VBL IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ 1:1 copy of IREF, 10 uA
XMPL VBL VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the comparator tail, same W and L
XCBL VBL VDD cap_cmim w=20u l=20u $ 0.6 pF against the tail switch kick

* LAUNCH REPLICA
* Half-scale copy of the comparator's stage 1 and of one half of its stage 2, with both inputs at
* VREF. Its output rises like the latch common mode, so the line starts when the latch has reached
* its metastable point and the common-mode rise cancels out of the tap count.
XRREF VREF RG VSS rppd w=0.5u l=40u b=0 $ about 21 kOhm, keeps the replica kick off the VREF pin
XCRG RG VSS cap_cmim w=15u l=15u $ 0.34 pF, takes the replica kick locally

* clock buffer at half scale
XMBP1 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMBN1 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP2 CKD CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN2 CKD CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* stage 1, five pair units a side
XMRT RT CKD VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half the comparator tail
XMRC1 RP CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half the precharge
XMRC2 RN CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRA1 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRB1 RN RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRB2 RN RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA2 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA3 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRB3 RN RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRB4 RN RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA4 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA5 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRB5 RN RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2

* stage 2, one half
* With both sides equal the cross-coupled pair is a diode pair, so one side is drawn with its
* latch devices diode-connected. RN carries a reset gate of its own as load twin.
XMRS RSRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ one VBL unit, half of one latch side
XMRSW RLAT CKB RSRC VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ a quarter of the comparator switch
XMRSD VDD CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ other quarter, equal load on CKB
XMRLP ROUT ROUT RLAT VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMRLN ROUT ROUT VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMRR ROUT RP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMRRD VSS RN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ load twin of XMRR
XCROUT ROUT VSS cap_cmim w=2.3u l=2.3u $ replica output load, half of the latch output load less the trip gate

* trip detector
* The sense NMOS has the latch NMOS length and runs at a quarter of its current density, so it
* trips a few tens of mV under the metastable point at every corner. LAUNCH holds SENSE low
* until reset, because the replica output sits near the trip point for the rest of the phase.
XMSN SENSE ROUT VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 $ latch NMOS length
XMSL SENSE VBL VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 $ quarter VBL unit, about 2.5 uA
XMSC SENSE CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ restores SENSE early in reset
XMSK SENSE LAUNCH VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, loses to XMSC at reset
XMLP LAUNCH SENSE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMLN LAUNCH SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* LINE RESET
* The taps are cleared in parallel while CLK is low. The footer opens the starvers' pull-down
* until TEND has fallen, so the reset PMOS never fights an 80 uA starver. It closes again long
* before CLK rises, so VSSL does not step into VBN at the launch.
XMSN1 RSTN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSP1 RSTN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSN2 RSTB RSTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 22 reset gates
XMSP2 RSTB RSTN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMFP1 FOOT RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ footer on while CLK is high
XMFP2 FOOT TEND VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ and again once the line is clear
XMFN1 FOOT RSTN FN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMFN2 FN TEND VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMFOOT VSSL FOOT VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 $ about 10 mV at the two taps that overlap

* LINE
XT0 LAUNCH N0 VDD VSS VSSL IREF RSTB nectime_dline_tap $ dummy before tap 1
XD0 N0 VDD VSS nectime_dline_dummy
XT1 N0 TAP1 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT2 TAP1 TAP2 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT3 TAP2 TAP3 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT4 TAP3 TAP4 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT5 TAP4 TAP5 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT6 TAP5 TAP6 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT7 TAP6 TAP7 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT8 TAP7 TAP8 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT9 TAP8 TAP9 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT10 TAP9 TAP10 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT11 TAP10 TAP11 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT12 TAP11 TAP12 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT13 TAP12 TAP13 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT14 TAP13 TAP14 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT15 TAP14 TAP15 VDD VSS VSSL IREF RSTB nectime_dline_tap
XT16 TAP15 TAP16 VDD VSS VSSL IREF RSTB nectime_dline_tap

* guard taps
XG1 TAP16 N17 VDD VSS VSSL IREF RSTB nectime_dline_tap
XD17 N17 VDD VSS nectime_dline_dummy
XG2 N17 N18 VDD VSS VSSL IREF RSTB nectime_dline_tap
XD18 N18 VDD VSS nectime_dline_dummy
XG3 N18 N19 VDD VSS VSSL IREF RSTB nectime_dline_tap
XD19 N19 VDD VSS nectime_dline_dummy
XG4 N19 N20 VDD VSS VSSL IREF RSTB nectime_dline_tap
XTL N20 NLOAD VDD VSS VSSL IREF RSTB nectime_dline_tap $ load dummy after the strobe tap

* TEND
* The first inverter stands in for the latch input on the strobe tap.
XMEP1 TENDB N20 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMEN1 TENDB N20 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP2 TEND TENDB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 10 fF of flip-flop clock pins
XMEN2 TEND TENDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nectime_dline
