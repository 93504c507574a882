* ONE TAP
* Only the pull-down goes through the VBN device, because the parallel reset clears the line and
* the rising wavefront is the only edge that is timed. The tap pin has its own inverter on MID, so
* the wire and the capture latch stay off the chain.
.subckt nectime_dline_tap IN OUT TAP VDD VSS VBN RSTB
XMPW MID IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ holds MID high until the wavefront arrives
XMNW MID IN SW VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide, in series with the reset switch
XMNR SW RSTB SN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ opens the pull-down during reset
XMNS SN VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2 $ wide, so the series switches and not VBN set the fall
XMPR MID RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ charges MID alone, so its rise is short
XMPO OUT MID VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ skewed high, next tap only
XMNO OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak, only for the reset edge
XMPT TAP MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ latch input and 5 fF of wire
XMNT TAP MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak, only for the reset edge
.ends nectime_dline_tap

* TAP LOAD DUMMY
* Same gates as one capture latch input, for the taps that carry no latch.
.subckt nectime_dline_dummy IN VDD VSS
XMP DRAIN IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN DRAIN IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends nectime_dline_dummy

.subckt nectime_dline VDD VSS CLK VREF IREF VBL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TEND

* BIAS
* The IREF diode is also VBN for the tap pull-downs.
XMNREF IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ VGS near 0.6 V at 10 uA for mirror accuracy
XCBN IREF VSS cap_cmim w=20u l=20u $ 0.6 pF, holds VBN against the starvers' Cgd kick

* VBL branch
* Its own branch and decoupling, so the latch tail kick lands here and not on VBN.
XMNL VBL IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ 1:1 copy of IREF, 10 uA
XMPL VBL VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the comparator tail, same W and L
XCBL VBL VDD cap_cmim w=20u l=20u $ 0.6 pF against the tail switch kick

* LAUNCH REPLICA
* One side of the comparator at half scale, both stages, with its input at VREF. Its output follows
* the rise of the latch common mode, so the line starts near the latch's metastable point and the
* common-mode rise drops out of the tap count. The other side is left out because with equal
* inputs it carries the same waveforms, and in stage 2 the cross-coupled pair becomes a diode pair.
XRREF VREF RG VSS rppd w=0.5u l=40u b=0 $ about 21 kOhm, keeps the replica kick off the VREF pin
XCRG RG VSS cap_cmim w=15u l=15u $ 0.34 pF, takes the replica kick locally

* clock buffer
* Sized to the replica's own load so that CKB and CKD keep the comparator's edges.
XMBP1 CKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBN1 CKB CLK VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XMBP2 CKD CKB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMBN2 CKD CKB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1

* stage 1
XMRT RT CKD VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 $ a quarter of the comparator tail
XMRC RP CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of one precharge device
XMRA1 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 $ five pair units, half of one side
XMRA2 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA3 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA4 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2
XMRA5 RP RG RT VSS sg13_lv_nmos w=4.4u l=0.5u ng=2

* stage 2
* The tail switch opens again once LAUNCH is up, because the replica has done its job by then and
* would otherwise draw its 10 uA to the end of the phase.
XMWP1 SWG CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMWP2 SWG LAUNCHB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMWN1 SWG CLK WN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one gate after CLK, as CLKB in the comparator
XMWN2 WN LAUNCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRS RSRC VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ one VBL unit, half of one latch side
XMRSW RLAT SWG RSRC VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ a quarter of the comparator switch
XMRLP ROUT ROUT RLAT VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMRLN ROUT ROUT VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMRR ROUT RP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XCROUT ROUT VSS cap_cmim w=3.7u l=3.7u $ about 20 fF, sets launch against the 23 fF latch load

* trip detector
* A PMOS pair compares ROUT with a sixth of VDD, so the trip sits on the steep part of the rise at
* every corner. An NMOS sense near its threshold trips close to the metastable level at ss_cold,
* where ROUT levels off and the launch came 0.6 ns after the 50 mV decision.
XRTOP VDD TRIPREF VSS rppd w=0.5u l=1900u b=0 $ about 2 uA, kept static because a clocked divider kicked the level
XRTRIP TRIPREF VSS VSS rppd w=0.5u l=380u b=0 $ a sixth of VDD, 0.2 V at tt
XCTRIP TRIPREF VSS cap_cmim w=5u l=5u $ holds the level against the pair kick
XMCE CE SWG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ tail on only until launch
XMCT CT VBL CE VDD sg13_lv_pmos w=4u l=1u ng=2 $ two VBL units, 20 uA for a short detector delay
XMC1 SENSE ROUT CT VDD sg13_lv_pmos w=2u l=0.25u ng=2 $ small gate, so XCROUT sets the ROUT load
XMC2 CREF TRIPREF CT VDD sg13_lv_pmos w=2u l=0.25u ng=2 $ matches XMC1
XMC3 CREF CREF VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 $ small, keeps SENSE light
XMC4 SENSE CREF VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 $ matches XMC3
XMSC SENSE CKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ restores SENSE early in reset
XMSK SENSE LAUNCH SK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ regenerates the trip
XMSK2 SK CKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper off in reset, so XMSC clears SENSE at once
XMLP LAUNCH SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ strong, so LAUNCH rises once SENSE leaves VDD
XMLN LAUNCH SENSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak, only for the reset edge
XMBP LAUNCHB LAUNCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ turns the replica and pair tails off
XMBN LAUNCHB LAUNCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* LINE RESET
* The taps are cleared in parallel while CLK is low. Each tap opens its own pull-down, so the
* reset PMOS never fights the VBN device and MID rises in a few tens of ps.
XMSN1 RSTN CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMSP1 RSTN CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMSN2 RSTB RSTN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 22 reset pairs, about 50 fF
XMSP2 RSTB RSTN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1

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

* guard taps
XG1 N16 N17 S17 VDD VSS IREF RSTB nectime_dline_tap
XD17 S17 VDD VSS nectime_dline_dummy
XG2 N17 N18 S18 VDD VSS IREF RSTB nectime_dline_tap
XD18 S18 VDD VSS nectime_dline_dummy
XG3 N18 N19 S19 VDD VSS IREF RSTB nectime_dline_tap
XD19 S19 VDD VSS nectime_dline_dummy
XG4 N19 N20 S20 VDD VSS IREF RSTB nectime_dline_tap
XTL N20 NLOAD SLOAD VDD VSS IREF RSTB nectime_dline_tap $ load dummy after the strobe tap

* TEND
* The first inverter stands in for the latch input on the strobe tap.
XMEP1 TENDB S20 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMEN1 TENDB S20 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMEP2 TEND TENDB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 10 fF of flip-flop clock pins
XMEN2 TEND TENDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nectime_dline
