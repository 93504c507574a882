nectime delay line alone: tap order, reset and tap delay over two cycles
.param vdd=1.2
.include ../cells/nectime_dline.spice

* SUPPLY AND SOURCES
VDD VDD 0 {vdd}
IREF VDD IREF 5u
VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
VREFS VREFS 0 0.6
RREF VREFS VREF 1k
CREF VREF 0 0.5p
RFB VREFS VFB 1k
CFB VFB 0 0.5p

* DEVICE UNDER TEST
XLINE VDD 0 CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TEND nectime_dline

* LOADS
* Each tap pin carries the set-stack gate of one capture latch and its wire.
XLT1 0 TAP1 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT2 0 TAP2 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT3 0 TAP3 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT4 0 TAP4 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT5 0 TAP5 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT6 0 TAP6 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT7 0 TAP7 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT8 0 TAP8 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT9 0 TAP9 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT10 0 TAP10 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT11 0 TAP11 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT12 0 TAP12 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT13 0 TAP13 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT14 0 TAP14 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT15 0 TAP15 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLT16 0 TAP16 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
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

CTEND TEND 0 10f

.control
set num_threads=1
save CLK XLINE.LAUNCH TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
tran 2p 18n
let vh = 0.5*vecmax(v(CLK))
meas tran tclk2 when v(CLK)=$&vh rise=2
meas tran tlaunch trig v(CLK) val=$&vh rise=1 targ v(XLINE.LAUNCH) val=$&vh rise=1
let launch_ps = 1e12*tlaunch

* RISE TIMES OF BOTH CYCLES
* A missing edge fails its measure and voids the run.
let ta = vector(17)
let tb = vector(17)
let tf = vector(17)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran ta_$k when v(TAP$k)=$&vh rise=1
  meas tran tb_$k when v(TAP$k)=$&vh rise=2
  meas tran tf_$k when v(TAP$k)=$&vh fall=1
  let ta[$k - 1] = ta_$k
  let tb[$k - 1] = tb_$k
  let tf[$k - 1] = tf_$k
end
meas tran ta_end when v(TEND)=$&vh rise=1
meas tran tb_end when v(TEND)=$&vh rise=2
meas tran tf_end when v(TEND)=$&vh fall=1
let ta[16] = ta_end
let tb[16] = tb_end
let tf[16] = tf_end

* ORDER AND RESET
* Every tap and then TEND must rise after the one before it in both cycles, and
* all must be low again before the second clock edge.
let late_a = ta[0,15] ge ta[1,16]
let late_b = tb[0,15] ge tb[1,16]
let stuck = tf ge tclk2
let order_errors = mean(late_a)*16 + mean(late_b)*16 + mean(stuck)*17

let t_d_ps = 1e12*(ta[15] - ta[0])/15
let steps = ta[1,15] - ta[0,14]
let t_d_min_ps = 1e12*vecmin(steps)
let t_d_max_ps = 1e12*vecmax(steps)
let tend_margin_ps = 1e12*(ta[16] - ta[15])
echo "order_errors = $&order_errors"
echo "t_d_ps = $&t_d_ps"
echo "t_d_min_ps = $&t_d_min_ps"
echo "t_d_max_ps = $&t_d_max_ps"
echo "tend_margin_ps = $&tend_margin_ps"
echo "launch_ps = $&launch_ps"
.endc
.end
