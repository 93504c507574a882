nectime consumer flip-flop, resolution time constant
* A consumer of SIGN_O, MAG and VALID samples them in a flip-flop of the kit, here
* sg13g2_dfrbpq_1. D rises a lead time before CLK, and a bisection brings the lead to the point
* where Q no longer follows. Closer to that point the clock-to-Q delay grows by tau for each
* e-fold, which is the tau of the MTBF argument. The window T_0 follows from the delay 0.1 ps from
* that point against the delay 300 ps from it: t_cq(lead) = t_cq(far) + tau ln(T_0 / lead).

.param vdd=1.2
.param lead_coarse=100p
.param lead_fine=0

* LEAD
* The lead is split in two parameters because alterparam takes a value in six digits. The
* coarse part is fixed after the first steps and the fine part, which stays small, carries the
* rest of the search, down to the point 1e-5 ps from the critical lead.
VDD VDD 0 {vdd}
VCLKSRC CLKSRC 0 PULSE(0 {vdd} 2n 50p 50p 3n 6n)
XCLK CLK CLKSRC VDD 0 sg13g2_buf_2
VDSRC DSRC 0 PWL(0 0 {2n + 50p - lead_coarse - lead_fine} 0 {2n + 100p - lead_coarse - lead_fine} {vdd})
XD D DSRC VDD 0 sg13g2_buf_2
VRST RSTB 0 PWL(0 0 0.4n 0 0.45n {vdd})
XFF Q CLK D RSTB VDD 0 sg13g2_dfrbpq_1
XLOAD Y Q VDD 0 sg13g2_buf_2

* Every vector that outlives a transient is made here, before the first one, because each
* transient opens a new plot that hides vectors made in the one before.
.control
set num_threads=1
let vh = 0.5 * @vdd[dc]
let low = -100e-12
let high = 800e-12
let mid = 0
let step = 0
let base = 0
let fine = 0
let fine_low = 0
let fine_high = 0
let offsets = vector(3)
let offsets[0] = 1e-13
let offsets[1] = 1e-17
let offsets[2] = 300e-12
let delays = vector(3)
let index = 0

* COARSE BISECTION
while step < 16
  let mid = (low + high) / 2
  alterparam lead_coarse = $&mid
  reset
  tran 1p 5.5n
  meas tran qmax max v(q) from=2n to=5.5n
  if qmax > vh
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end

* FINE BISECTION
* The coarse part is the lower bound, rounded down to 1 fs so that six digits carry it.
let base = 1e-15 * floor(1e15 * low)
alterparam lead_coarse = $&base
let fine_low = low - base
let fine_high = high - base
let step = 0
while step < 30
  let fine = (fine_low + fine_high) / 2
  alterparam lead_fine = $&fine
  reset
  tran 1p 5.5n
  meas tran qmax max v(q) from=2n to=5.5n
  if qmax > vh
    let fine_high = fine
  else
    let fine_low = fine
  end
  let step = step + 1
end
let critical_ps = 1e12 * (base + fine_high)
echo "critical_lead_ps = $&critical_ps"

* CLOCK TO Q BEYOND THE CRITICAL LEAD
* 0.1 ps, 1e-5 ps and 300 ps beyond it.
while index < 3
  let fine = fine_high + offsets[index]
  alterparam lead_fine = $&fine
  reset
  tran 1p 5.5n
  meas tran tclk when v(clk)=$&vh rise=1
  meas tran tq when v(q)=$&vh rise=1
  let delays[index] = tq - tclk
  let index = index + 1
end

let delay_near_ps = 1e12 * delays[0]
let delay_closer_ps = 1e12 * delays[1]
let delay_far_ps = 1e12 * delays[2]
let tau_ps = (delay_closer_ps - delay_near_ps) / ln(1e4)
let window_ps = 0.1 * exp((delay_near_ps - delay_far_ps) / tau_ps)
echo "clock_to_q_near_ps = $&delay_near_ps"
echo "clock_to_q_closer_ps = $&delay_closer_ps"
echo "clock_to_q_far_ps = $&delay_far_ps"
echo "tau_ps = $&tau_ps"
echo "window_ps = $&window_ps"
.endc
