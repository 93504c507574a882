* ONE TAP
* The starving devices sit at the rails so that the output never carries the opposite starver's channel
* charge. The side pair isolates the chain from the capture load, so t_d sees only the next tap's gates.
.subckt nectime_dline_tap IN OUT SIDE VDD VSS VSSL VBN VBP RSTB
XMPS SP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1 $ about 80 uA, paces a falling input
XMPW MID IN SP VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, the reset PMOS clears MID
XMNW MID IN SN VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ wide so the starver, not the switch, sets the fall
XMNS SN VBN VSSL VSS sg13_lv_nmos w=4u l=1u ng=1 $ 8x the IREF diode, about 80 uA
XMPR MID RSTB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ clears MID in tens of ps with the footer off
XMPO OUT MID VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ skewed high, fast rise of the launch edge
XMNO OUT MID VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak, only for the reset edge

* side pair to the tap pin
XMP1 SB OUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum gate load on the chain
XMN1 SB OUT VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ skewed low, switches early on the rise
XMP2 SIDE SB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives latch input and wire, about 8 fF
XMN2 SIDE SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset edge only
.ends nectime_dline_tap

.subckt nectime_dline VDD VSS CLK VREF IREF VBL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TEND

* BIAS
* The IREF diode is also VBN. The taps mirror it 8:1 at the same L.
XMNREF IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ VGS near 0.6 V at 10 uA for mirror accuracy
XCBN IREF VSS cap_cmim w=20u l=20u $ 0.6 pF, holds VBN against the starvers' Cgd kick
XMNP VBP IREF VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ about 3 uA, VBP only paces the return edge
XMPP VBP VBP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ 10 uA/um, the density of the PMOS starvers
XCBP VBP VDD cap_cmim w=20u l=20u $ 0.6 pF decoupling to VDD

* VBL branch
* Its own branch and decoupling, so the latch tail kick lands here and not on VBN or VBP.
XMNL VBL IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ 1:1 copy of IREF, 10 uA
XMPL VBL VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ unit of the comparator tail, same W and L
XCBL VBL VDD cap_cmim w=20u l=20u $ 0.6 pF against the tail switch kick

* LAUNCH REPLICA
* Quarter-scale copy of the comparator's first stage. It assumes the comparator pair is 21 units of
* w=2u l=0.5u a side, its tail w=16u l=0.13u and its precharge w=2u l=0.13u a side.
XRREF VREF RG VSS rppd w=0.5u l=40u b=0 $ about 21 kOhm, keeps the replica kick off the VREF pin
XCRG RG VSS cap_cmim w=15u l=15u $ 0.34 pF, takes the replica kick locally

XMBN1 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same clock buffer as the comparator
XMBP1 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMBN2 CKR CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMBP2 CKR CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

XMRT RT CKR VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ quarter of the tail
XMRA1 RP RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ pair unit, five a side for a quarter
XMRA2 RP RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRA3 RP RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRA4 RP RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRA5 RP RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRB1 RN RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRB2 RN RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRB3 RN RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRB4 RN RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRB5 RN RG RT VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMRPP RP CKR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ quarter of the precharge
XMRPN RN CKR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* trip detector
* Skewed low to release near the NMOS threshold, like the stage-2 reset devices. RN carries an
* identical dummy so both replica outputs see the same load.
XMTN LAUNCH RP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ strong pull-down for a low trip point
XMTP LAUNCH RP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak pull-up
XMDN DUMMY RN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ load twin of the trip inverter
XMDP DUMMY RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* line reset
* The taps are cleared in parallel while CLK is low, because a reset rippling through the line took
* 6 ns at ss_cold. The shared footer opens the starvers' pull-down first, so the reset PMOS never
* fights the 80 uA starver. RSTB rises a few tens of ps after CLK, long before the launch edge.
XMSN1 RSTN CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP1 RSTN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSN2 RSTB RSTN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 24 reset gates plus the footer
XMSP2 RSTB RSTN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ footer on quickly at CLK rise
XMFOOT VSSL RSTB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1 $ about 1 mV drop at one tap's 80 uA

* VSSL keeper
* Holds VSSL near VSS while the footer is off. A floating VSSL stepped down at CLK rise and pulled
* VBN 30 % low through the starvers' 1 pF of gate.
XMKEEP VSSL VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ about 2 kOhm, bleeds VSSL within 3 ns

* LINE
XT0 LAUNCH N0 S0 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap $ dummy before tap 1
XT1 N0 N1 TAP1 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT2 N1 N2 TAP2 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT3 N2 N3 TAP3 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT4 N3 N4 TAP4 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT5 N4 N5 TAP5 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT6 N5 N6 TAP6 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT7 N6 N7 TAP7 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT8 N7 N8 TAP8 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT9 N8 N9 TAP9 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT10 N9 N10 TAP10 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT11 N10 N11 TAP11 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT12 N11 N12 TAP12 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT13 N12 N13 TAP13 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT14 N13 N14 TAP14 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT15 N14 N15 TAP15 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XT16 N15 N16 TAP16 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap

* guard taps
* Their side pins carry no latch load. The side pair already gives the chain the same load as on
* taps 1 to 16, and the capture load behind it does not reach the chain.
XG1 N16 N17 S17 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XG2 N17 N18 S18 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XG3 N18 N19 S19 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XG4 N19 N20 S20 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XG5 N20 N21 S21 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XG6 N21 N22 S22 VDD VSS VSSL IREF VBP RSTB nectime_dline_tap
XTL N22 NLOAD SLOAD VDD VSS VSSL IREF VBP RSTB nectime_dline_tap $ load dummy after TEND

* TEND
XMEN1 TENDB S22 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on the guard tap side pin
XMEP1 TENDB S22 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMEN2 TEND TENDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 10 fF of flip-flop clock pins
XMEP2 TEND TENDB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends nectime_dline
