nectime delay line and capture latches: tap delay, launch, strobe margin, capture and power
.param vdd=1.2
.include cells/nectime_dline.spice
.include cells/nectime_capture.spice

* SUPPLIES AND SOURCES
* The capture latches have their own supply so the line's power is read alone.
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
IREF VDD IREF 5u
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
VREFS VREFS 0 0.6
RREF VREFS VREF 1k
CREF VREF 0 0.5p
RFB VREFS VFB 1k
CFB VFB 0 0.5p

* DONE rises mid-line in the first cycle, stays low in the second, and rises early in the third.
* It falls 1 ns after CLK, as the comparator resets, which clears the latches.
VDONE DONE 0 PWL(0 0 3.7n 0 3.75n {vdd} 8.0n {vdd} 8.05n 0 23.4n 0 23.45n {vdd} 28.0n {vdd} 28.05n 0)

* DEVICE UNDER TEST
XLINE VDD 0 CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TEND nectime_dline
XCAP VDDC 0 DONE TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 DONEQ nectime_capture

* LOADS

* tap wire estimates
XCWT1 TAP1 0 cparasitic c=5f
XCWT2 TAP2 0 cparasitic c=5f
XCWT3 TAP3 0 cparasitic c=5f
XCWT4 TAP4 0 cparasitic c=5f
XCWT5 TAP5 0 cparasitic c=5f
XCWT6 TAP6 0 cparasitic c=5f
XCWT7 TAP7 0 cparasitic c=5f
XCWT8 TAP8 0 cparasitic c=5f
XCWT9 TAP9 0 cparasitic c=5f
XCWT10 TAP10 0 cparasitic c=5f
XCWT11 TAP11 0 cparasitic c=5f
XCWT12 TAP12 0 cparasitic c=5f
XCWT13 TAP13 0 cparasitic c=5f
XCWT14 TAP14 0 cparasitic c=5f
XCWT15 TAP15 0 cparasitic c=5f
XCWT16 TAP16 0 cparasitic c=5f

* output wire estimates
XCWQ1 Q1 0 cparasitic c=5f
XCWQ2 Q2 0 cparasitic c=5f
XCWQ3 Q3 0 cparasitic c=5f
XCWQ4 Q4 0 cparasitic c=5f
XCWQ5 Q5 0 cparasitic c=5f
XCWQ6 Q6 0 cparasitic c=5f
XCWQ7 Q7 0 cparasitic c=5f
XCWQ8 Q8 0 cparasitic c=5f
XCWQ9 Q9 0 cparasitic c=5f
XCWQ10 Q10 0 cparasitic c=5f
XCWQ11 Q11 0 cparasitic c=5f
XCWQ12 Q12 0 cparasitic c=5f
XCWQ13 Q13 0 cparasitic c=5f
XCWQ14 Q14 0 cparasitic c=5f
XCWQ15 Q15 0 cparasitic c=5f
XCWQ16 Q16 0 cparasitic c=5f

* flip-flop clock pins on TEND
CTEND TEND 0 10f

.control
set num_threads=1
save VDD CLK DONE TEND IREF xline.launch xline.g2 xcap.strobe i(VDD) i(VDDC) TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16

* OPERATING POINT
op
let vbn_op = v(IREF)
let idle_ua = -1e6*i(VDD)
echo "vbn = $&vbn_op"
echo "idle_ua = $&idle_ua"

* TRANSIENT
tran 2p 33n
let vh = v(VDD)[0]/2
let vlo = v(VDD)[0]/10
meas tran tclk1 when v(CLK)=$&vh rise=1
meas tran tclkf1 when v(CLK)=$&vh fall=1
meas tran tdone1 when v(DONE)=$&vh rise=1
meas tran tdone3 when v(DONE)=$&vh rise=2
meas tran tsample1 when v(xcap.strobe)=$&vh fall=1
meas tran tsample3 when v(xcap.strobe)=$&vh fall=2
meas tran tlaunch when v(xline.launch)=$&vh rise=1

* tap times in each cycle
let ta = vector(16)
let tb = vector(16)
let tc = vector(16)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran ta_$k when v(TAP$k)=$&vh rise=1
  meas tran tb_$k when v(TAP$k)=$&vh rise=2
  meas tran tc_$k when v(TAP$k)=$&vh rise=3
  let ta[$k - 1] = ta_$k
  let tb[$k - 1] = tb_$k
  let tc[$k - 1] = tc_$k
end
let t_launch = tlaunch - tclk1
let t_d = (ta[15] - ta[0])/15
let steps = ta[1,15] - ta[0,14]
let t_d_dev = vecmax(abs(steps - t_d))
let t_d_min = vecmin(steps)
let t_d_max = vecmax(steps)

* tap 1 comes two tap delays after LAUNCH, because the dummy tap is first
let tap1_delays = (ta[0] - tlaunch)/t_d

* strobe and return to zero
meas tran ttend1 when v(TEND)=$&vh rise=1
meas tran tlast_low when v(xline.g2)=$&vlo fall=1
meas tran ttap_low when v(TAP16)=$&vlo fall=1
meas tran ttend_low when v(TEND)=$&vlo fall=1
let tend_margin = ttend1 - ta[15]
let lows = vector(3)
let lows[0] = tlast_low
let lows[1] = ttap_low
let lows[2] = ttend_low
let t_return = vecmax(lows) - tclkf1

* capture
* Cycle 1 captures the taps passed before the strobe closes. Cycle 2 does not decide, so every Q
* must stay cleared to its TEND. Cycle 3 decides earlier.
meas tran ttend2 when v(TEND)=$&vh rise=2
meas tran ttend3 when v(TEND)=$&vh rise=3
let qa = vector(16)
let qb = vector(16)
let qc = vector(16)
let tqa = ttend1 - 10p
let tqb = ttend2 - 10p
let tqc = ttend3 - 10p
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran qa_$k find v(Q$k) at=$&tqa
  meas tran qb_$k find v(Q$k) at=$&tqb
  meas tran qc_$k find v(Q$k) at=$&tqc
  let qa[$k - 1] = qa_$k gt vh
  let qb[$k - 1] = qb_$k gt vh
  let qc[$k - 1] = qc_$k gt vh
end
let passed_a = ta lt (tsample1 - 75p)
let passed_c = tc lt (tsample3 - 75p)
let capture_ones = mean(qa)*length(qa)
let capture_expected = mean(passed_a)*length(passed_a)
let capture_ones_late = mean(qc)*length(qc)
let capture_expected_late = mean(passed_c)*length(passed_c)
let capture_moved_idle = mean(qb)*length(qb)

* The taps are taken about 75 ps before the strobe falls. A tap within 45 ps of that point is
* inside the latch aperture and may go either way.
let clear_a = abs(ta - tsample1 + 75p) gt 45p
let clear_c = abs(tc - tsample3 + 75p) gt 45p
let capture_errors = mean(clear_a*abs(qa - passed_a))*length(qa) + mean(clear_c*abs(qc - passed_c))*length(qc)
let t_sample = tsample1 - tdone1

* power, cycle by cycle
meas tran iline avg i(VDD) from=2n to=32n
meas tran icap1 avg i(VDDC) from=2n to=12n
meas tran icap2 avg i(VDDC) from=12n to=22n
let dline_uw = -1e6*v(VDD)[0]*iline
let capture_uw = -1e6*v(VDD)[0]*icap1
let capture_idle_uw = -1e6*v(VDD)[0]*icap2

echo "t_launch = $&t_launch"
echo "t_d = $&t_d"
echo "t_d_dev = $&t_d_dev"
echo "t_d_min = $&t_d_min"
echo "t_d_max = $&t_d_max"
echo "tap1_delays = $&tap1_delays"
echo "tend_margin = $&tend_margin"
echo "t_return = $&t_return"
echo "t_sample = $&t_sample"
echo "capture_ones = $&capture_ones"
echo "capture_expected = $&capture_expected"
echo "capture_ones_late = $&capture_ones_late"
echo "capture_expected_late = $&capture_expected_late"
echo "capture_moved_idle = $&capture_moved_idle"
echo "capture_errors = $&capture_errors"
echo "dline_uw = $&dline_uw"
echo "capture_uw = $&capture_uw"
echo "capture_idle_uw = $&capture_idle_uw"
.endc
.end
