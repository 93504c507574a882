nectime delay line and capture latches: tap delay, launch, strobe margin, capture and power
.param vdd=1.2
.include cells/nectime_dline.spice
.include cells/nectime_capture.spice

* SUPPLIES AND SOURCES
* The capture latches have their own supply so the line's power is read alone.
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
IREF VDD IREF 10u
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
VREFS VREFS 0 0.6
RREF VREFS VREF 1k
CREF VREF 0 0.5p

* DONE stays low in the first cycle. In the second it rises mid-line and falls 1 ns after CLK,
* as the comparator resets, so the taps clear while the latches still hold.
VDONE DONE 0 PWL(0 0 13.75n 0 13.8n {vdd} 18.0n {vdd} 18.05n 0)

* DEVICE UNDER TEST
XLINE VDD 0 CLK VREF IREF VBL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TEND nectime_dline
XCAP VDDC 0 DONE TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 nectime_capture

* LOADS
* comparator tail gate load on VBL, four unit devices
XTAIL1 VDD VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XTAIL2 VDD VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XTAIL3 VDD VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XTAIL4 VDD VBL VDD VDD sg13_lv_pmos w=2u l=1u ng=1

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
save VDD CLK DONE TEND VBL IREF xline.rout xline.nload xline.launch i(VDD) i(VDDC) TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16

* OPERATING POINT
op
let vbn_op = v(IREF)
let vbl_op = v(VBL)
let idle_ua = -1e6*i(VDD)
echo "vbn = $&vbn_op"
echo "vbl = $&vbl_op"
echo "idle_ua = $&idle_ua"

* TRANSIENT
tran 2p 23n
let vh = v(VDD)[0]/2
let vlo = v(VDD)[0]/10
meas tran tclk1 when v(CLK)=$&vh rise=1
meas tran tclkf1 when v(CLK)=$&vh fall=1
meas tran tclk2 when v(CLK)=$&vh rise=2
meas tran tdone when v(DONE)=$&vh rise=1

* tap times, cycle 1 and cycle 2
let ta = vector(16)
let tb = vector(16)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran ta_$k when v(TAP$k)=$&vh rise=1
  meas tran tb_$k when v(TAP$k)=$&vh rise=2
  let ta[$k - 1] = ta_$k
  let tb[$k - 1] = tb_$k
end
let t_launch = ta[0] - tclk1
let t_d = (ta[15] - ta[0])/15
let steps = ta[1,15] - ta[0,14]
let t_d_dev = vecmax(abs(steps - t_d))
let t_d_min = vecmin(steps)
let t_d_max = vecmax(steps)

* strobe and return to zero
meas tran ttend1 when v(TEND)=$&vh rise=1
meas tran ttend2 when v(TEND)=$&vh rise=2
meas tran tlast_low when v(xline.nload)=$&vlo fall=1
meas tran ttap_low when v(TAP16)=$&vlo fall=1
meas tran ttend_low when v(TEND)=$&vlo fall=1
let tend_margin = ttend1 - ta[15]
let lows = vector(3)
let lows[0] = tlast_low
let lows[1] = ttap_low
let lows[2] = ttend_low
let t_return = vecmax(lows) - tclkf1

* capture, cycle 1 all ones, cycle 2 the taps passed before DONE
let qa = vector(16)
let qb = vector(16)
let tqa = ttend1 + 100p
let tqb = ttend2 + 100p
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran qa_$k find v(Q$k) at=$&tqa
  meas tran qb_$k find v(Q$k) at=$&tqb
  let qa[$k - 1] = qa_$k gt vh
  let qb[$k - 1] = qb_$k gt vh
end
let passed = tb lt tdone
let capture_ones_idle = mean(qa)*length(qa)
let capture_ones = mean(qb)*length(qb)
let capture_expected = mean(passed)*length(passed)
let capture_mismatch = mean(abs(qb - passed))*length(qb)
let edge = vecmax(passed*tb)
let capture_edge = tdone - edge

* a tap within 60 ps of DONE is inside the latch aperture and may go either way
let clear = abs(tb - tdone) gt 60p
let capture_errors = mean(clear*abs(qb - passed))*length(qb)

* D to Q of tap 1 while transparent
meas tran tq1 when v(Q1)=$&vh rise=1
let t_dq = tq1 - ta[0]

* power over two whole cycles, IREF included
meas tran iline avg i(VDD) from=2n to=22n
meas tran icap avg i(VDDC) from=2n to=22n
let dline_uw = -1e6*v(VDD)[0]*iline
let capture_uw = -1e6*v(VDD)[0]*icap

echo "t_launch = $&t_launch"
echo "t_d = $&t_d"
echo "t_d_dev = $&t_d_dev"
echo "t_d_min = $&t_d_min"
echo "t_d_max = $&t_d_max"
echo "tend_margin = $&tend_margin"
echo "t_return = $&t_return"
echo "t_dq = $&t_dq"
echo "capture_ones_idle = $&capture_ones_idle"
echo "capture_ones = $&capture_ones"
echo "capture_expected = $&capture_expected"
echo "capture_mismatch = $&capture_mismatch"
echo "capture_edge = $&capture_edge"
echo "capture_errors = $&capture_errors"
echo "dline_uw = $&dline_uw"
echo "capture_uw = $&capture_uw"
.endc
.end
