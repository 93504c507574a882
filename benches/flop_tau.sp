nectime code register, resolution time constant of its flip-flop
* The encoder's register is sg13g2_dfrbpq_1. D rises a lead time before CLK, and a
* bisection brings the lead to the point where Q no longer follows. Closer to that point
* the clock-to-Q delay grows by tau for each e-fold, which is the tau of the MTBF argument.
* The window T_0 follows from the delay 0.1 ps from that point against the delay 300 ps
* from it: t_cq(lead) = t_cq(far) + tau ln(T_0 / lead).

.param vdd=1.2
.param lead=100p

VDD VDD 0 {vdd}
VCLKSRC CLKSRC 0 PULSE(0 {vdd} 2n 50p 50p 3n 6n)
XCLK CLK CLKSRC VDD 0 sg13g2_buf_2
VDSRC DSRC 0 PWL(0 0 {2n + 50p - lead} 0 {2n + 100p - lead} {vdd})
XD D DSRC VDD 0 sg13g2_buf_2
VRST RSTB 0 PWL(0 0 0.4n 0 0.45n {vdd})
XFF Q CLK D RSTB VDD 0 sg13g2_dfrbpq_1
XLOAD Y Q VDD 0 sg13g2_buf_2

.control
set num_threads=1
let vh = 0.5 * @vdd[dc]

* BISECTION ON THE LEAD
let low = -100e-12
let high = 800e-12
let step = 0
while step < 36
  let mid = (low + high) / 2
  alterparam lead = $&mid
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
let critical_ps = 1e12 * high
let lead_a = high + 1e-13
let lead_b = high + 1e-17
set lead_near = "$&lead_a"
let lead_far_value = high + 300e-12
set lead_closer = "$&lead_b"
echo "critical_lead_ps = $&critical_ps"

* CLOCK TO Q FAR FROM IT
set lead_far = "$&lead_far_value"
alterparam lead = $lead_far
reset
tran 1p 5.5n
meas tran tclk_far when v(clk)=$&vh rise=1
meas tran tq_far when v(q)=$&vh rise=1
let delay_far_ps = 1e12 * (tq_far - tclk_far)
set delay_far = "$&delay_far_ps"

* CLOCK TO Q NEAR THE CRITICAL LEAD
alterparam lead = $lead_near
reset
tran 1p 5.5n
meas tran tclk_a when v(clk)=$&vh rise=1
meas tran tq_a when v(q)=$&vh rise=1
let delay_a_ps = 1e12 * (tq_a - tclk_a)
set delay_a = "$&delay_a_ps"
alterparam lead = $lead_closer
reset
tran 1p 5.5n
meas tran tclk_b when v(clk)=$&vh rise=1
meas tran tq_b when v(q)=$&vh rise=1
let delay_b_ps = 1e12 * (tq_b - tclk_b)
let tau_ps = (delay_b_ps - $delay_a) / ln(1e4)
echo "clock_to_q_near_ps = $delay_a"
echo "clock_to_q_closer_ps = $&delay_b_ps"
let window_ps = 1e-1 * exp(($delay_a - $delay_far) / tau_ps)
echo "clock_to_q_far_ps = $delay_far"
echo "tau_ps = $&tau_ps"
echo "window_ps = $&window_ps"
.endc
.end
