nectime comparator and done detector, decision time against input

.param vdd=1.2
.include ../cells/nectime_comp.spice
.include ../cells/nectime_done.spice

* SUPPLIES
* Separate sources so the comparator, the detector and the bias are read apart.
VDDC VDDC 0 {vdd}
VDDD VDDD 0 {vdd}
VDDB VDDB 0 {vdd}

* CLOCK
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)


* INPUTS
* V_FB steps at each CLK fall: a warm-up cycle, +-300 +-100 +-50 +-20 +-10 +-5
* +-2 +-1 mV alternating in sign, -50 +1 +50 -1 mV for the kickback memory,
* then three cycles at zero.
VFB FB 0 PWL(0 0.55
+ 6.975n 0.55 7.025n 0.9
+ 16.975n 0.9 17.025n 0.3
+ 26.975n 0.3 27.025n 0.7
+ 36.975n 0.7 37.025n 0.5
+ 46.975n 0.5 47.025n 0.65
+ 56.975n 0.65 57.025n 0.55
+ 66.975n 0.55 67.025n 0.62
+ 76.975n 0.62 77.025n 0.58
+ 86.975n 0.58 87.025n 0.61
+ 96.975n 0.61 97.025n 0.59
+ 106.975n 0.59 107.025n 0.605
+ 116.975n 0.605 117.025n 0.595
+ 126.975n 0.595 127.025n 0.602
+ 136.975n 0.602 137.025n 0.598
+ 146.975n 0.598 147.025n 0.601
+ 156.975n 0.601 157.025n 0.599
+ 166.975n 0.599 167.025n 0.55
+ 176.975n 0.55 177.025n 0.601
+ 186.975n 0.601 187.025n 0.65
+ 196.975n 0.65 197.025n 0.599
+ 206.975n 0.599 207.025n 0.6)
VREF REF 0 0.6
RFB FB INP 1k
RREF REF INN 1k
CFB INP 0 0.5p
CREF INN 0 0.5p

* DEVICES UNDER TEST
XCOMP VDDC 0 CLK INP INN OUTP OUTN nectime_comp
XDONE VDDD 0 OUTP OUTN DONE SIGN nectime_done

* LOADS
XCDONE DONE 0 cparasitic c=45f $ estimated capture-latch load, 16 enables and wire
XCSIGN SIGN 0 cparasitic c=5f $ estimated encoder input and wire

* A 2 ps step stalls at one of the input steps (timestep too small), so the
* maximum step is left at 10 ps and the edges are interpolated.
.tran 10p 240n

.control
set num_threads=1
save v(vddc) v(vddd) v(clk) v(inp) v(inn) v(outp) v(outn) v(done) v(sign) i(vddc) i(vddd) v(xcomp.dip) v(xcomp.din) v(xcomp.lat)
run

let vh = 0.5*v(vddc)[0]

* DECISION TIME, SIGN AND DETECTOR DELAY PER CYCLE
* Cycle k starts at 10 ns k + 2 ns. The detector delay runs from the winning
* output at VDD/2 to DONE at VDD/2. With the latch's own capacitance as its
* load the winner rises slowly, and at ff_cold DONE came before 0.7 VDD.
set labels = ( p300 n300 p100 n100 p50 n50 p20 n20 p10 n10 p5 n5 p2 n2 p1 n1 n50k p1k p50k n1k )
compose positive values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 0
compose magnitude values 300m 300m 100m 100m 50m 50m 20m 20m 10m 10m 5m 5m 2m 2m 1m 1m 50m 1m 50m 1m
let tdec = vector(20)
let sign_errors = 0
let tdone_sum = 0
let k = 0
foreach lab $labels
  let tstart = 10n*k + 11.5n
  let tsample = 10n*k + 16.5n
  meas tran tdec_{$lab} trig v(clk) val=$&vh rise=1 td=$&tstart targ v(done) val=$&vh rise=1 td=$&tstart
  meas tran done_at_{$lab} when v(done)=$&vh rise=1 td=$&tstart
  meas tran sign_level_{$lab} find v(sign) at=$&tsample
  if positive[k] gt 0.5
    meas tran split_at_{$lab} when v(outp)=$&vh rise=1 td=$&tstart
    let sign_ok_{$lab} = sign_level_{$lab} gt vh
  else
    meas tran split_at_{$lab} when v(outn)=$&vh rise=1 td=$&tstart
    let sign_ok_{$lab} = sign_level_{$lab} lt vh
  end
  let tdone_{$lab} = done_at_{$lab} - split_at_{$lab}
  let tdec[k] = tdec_{$lab}
  let sign_errors = sign_errors + 1 - sign_ok_{$lab}
  let tdone_sum = tdone_sum + tdone_{$lab}
  print sign_ok_{$lab} tdone_{$lab}
  let k = k + 1
end
let tdone = tdone_sum/20
print sign_errors tdone

* LEAST-SQUARES FIT OVER 1 TO 50 MV
* t0 is the fitted decision time at 50 mV, so it includes the detector delay.
* t_sat is the mean decision time at 300 mV, and V_knee is where the fitted
* line meets it.
let small = magnitude[4,15]
let tsmall = tdec[4,15]
let x = ln(1/small)
let xmean = mean(x)
let ymean = mean(tsmall)
let tau = mean((x - xmean)*(tsmall - ymean))/mean((x - xmean)*(x - xmean))
let t0 = ymean + tau*(ln(1/50m) - xmean)
let t_sat = (tdec[0] + tdec[1])/2
let vknee_mv = 50*exp((t0 - t_sat)/tau)
let t_sat_ns = 1e9*t_sat
print tau t0 t_sat t_sat_ns vknee_mv

* POWER OVER WHOLE CYCLES
* The twelve cycles from 50 mV down and the three zero cycles are averaged
* apart, and the larger of the two counts.
meas tran comp_mixed_charge integ i(vddc) from=50n to=170n
meas tran done_mixed_charge integ i(vddd) from=50n to=170n
meas tran comp_zero_charge integ i(vddc) from=210n to=240n
meas tran done_zero_charge integ i(vddd) from=210n to=240n
let comp_mixed_uw = -1e6*v(vddc)[0]*comp_mixed_charge/120n
let done_mixed_uw = -1e6*v(vddd)[0]*done_mixed_charge/120n
let comp_zero_uw = -1e6*v(vddc)[0]*comp_zero_charge/30n
let done_zero_uw = -1e6*v(vddd)[0]*done_zero_charge/30n
let comp_uw = comp_mixed_uw
if comp_zero_uw gt comp_uw
  let comp_uw = comp_zero_uw
end
let done_uw = done_mixed_uw
if done_zero_uw gt done_uw
  let done_uw = done_zero_uw
end
print comp_mixed_uw comp_zero_uw comp_uw done_mixed_uw done_zero_uw done_uw

* ZERO INPUT
* DONE must stay low for the first 2 ns of the first zero cycle. The latch
* current is averaged over the same window, while the pair sits near its
* metastable point, and is the whole stage-2 tail current there.
meas tran zero_done_max max v(done) from=212n to=214n
meas tran zero_outp find v(outp) at=213.5n
meas tran zero_outn find v(outn) at=213.5n
meas tran zero_comp_current avg i(vddc) from=212.5n to=213.5n
meas tran zero_done_current avg i(vddd) from=212.5n to=213.5n
let zero_tail_ua = -1e6*zero_comp_current
print zero_tail_ua
.endc

.end
