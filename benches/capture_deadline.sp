nectime capture latches, a decision swept across TEND
.param vdd=1.2

* VERNIER
* TEND comes every 2 ns and the decision every 2 ns plus one step, so DONE walks across TEND by
* one step a cycle in one transient, from a full strobe to none. The 2 ns period leaves the
* latches 1.25 ns to clear, which they need at ss_cold.
.param period=2n
.param step=6p
.param cycles=95
.param first_lead=540p
.param tend_first=1n
.csparam period={period}
.csparam cycles={cycles}
.csparam tend_first={tend_first}

* READ POINT
* SIGN_O and MAG are decoded from Q and DONEQ by gates alone and must settle 1.2 ns after TEND.
* The decode takes about 0.95 ns at the slow Liberty corner with the 5 % derate, so Q and DONEQ
* are read 250 ps after TEND.
.param read_delay=250p
.csparam read_delay={read_delay}

VSPLIT SPLIT 0 PULSE(0 {vdd} {tend_first - first_lead} 50p 50p 0.75n {period + step})
VSTROBETAP STROBETAP 0 PULSE(0 {vdd} {tend_first} 50p 50p 0.5n {period})
.include capture.inc

.control
set num_threads=1
save decided tend doneq q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
let stop_time = tend_first + cycles * period
tran 2p $&stop_time 0 20p

* LOWEST Q
* The element-wise minimum of the 16 outputs.
let qlow = v(q1)
let qlow = (qlow + v(q2) - abs(qlow - v(q2))) / 2
let qlow = (qlow + v(q3) - abs(qlow - v(q3))) / 2
let qlow = (qlow + v(q4) - abs(qlow - v(q4))) / 2
let qlow = (qlow + v(q5) - abs(qlow - v(q5))) / 2
let qlow = (qlow + v(q6) - abs(qlow - v(q6))) / 2
let qlow = (qlow + v(q7) - abs(qlow - v(q7))) / 2
let qlow = (qlow + v(q8) - abs(qlow - v(q8))) / 2
let qlow = (qlow + v(q9) - abs(qlow - v(q9))) / 2
let qlow = (qlow + v(q10) - abs(qlow - v(q10))) / 2
let qlow = (qlow + v(q11) - abs(qlow - v(q11))) / 2
let qlow = (qlow + v(q12) - abs(qlow - v(q12))) / 2
let qlow = (qlow + v(q13) - abs(qlow - v(q13))) / 2
let qlow = (qlow + v(q14) - abs(qlow - v(q14))) / 2
let qlow = (qlow + v(q15) - abs(qlow - v(q15))) / 2
let qlow = (qlow + v(q16) - abs(qlow - v(q16))) / 2

let supply = @vdd[dc]
let half = supply / 2
let logic_low = 0.3 * supply
let logic_high = 0.7 * supply
let zero_bin = 0
let mag_zero = 0
let middle = 0
let unsettled = 0
let first_outcome = -1
let last_outcome = -1
let doneq_edge = -1
let q_edge = -1
let cycle = 1
while cycle <= cycles
  let t_tend = -1
  let t_done = -1
  meas tran t_tend when v(tend)=$&half rise=$&cycle
  meas tran t_done when v(decided)=$&half rise=$&cycle
  if t_tend < 0 or t_done < 0
    echo "capture_deadline: cycle $&cycle has no TEND or DONE edge"
    quit 1
  end
  let lead_ps = 1e12 * (t_tend - t_done)
  let t_read = t_tend + read_delay
  meas tran v_doneq find v(doneq) at=$&t_read
  meas tran v_qlow find qlow at=$&t_read

  * outcome
  * 0 zero bin, 1 MAG 0, 2 middle code (DONEQ reads high while a Q reads low), 3 unsettled
  let outcome = 3
  if v_doneq < logic_low
    let outcome = 0
  end
  if v_doneq > half and v_qlow < half
    let outcome = 2
  end
  if v_doneq > logic_high and v_qlow > logic_high
    let outcome = 1
  end
  if outcome = 0
    let zero_bin = zero_bin + 1
  end
  if outcome = 1
    let mag_zero = mag_zero + 1
  end
  if outcome = 2
    let middle = middle + 1
  end
  if outcome = 3
    let unsettled = unsettled + 1
  end
  if cycle = 1
    let first_outcome = outcome
  end
  let last_outcome = outcome

  * set-last margin
  if v_doneq > half
    let doneq_edge = lead_ps
  end
  if v_qlow > half
    let q_edge = lead_ps
  end
  echo "cycle $&cycle lead_ps $&lead_ps doneq $&v_doneq qlow $&v_qlow outcome $&outcome"
  let cycle = cycle + 1
end

* RESULTS
let set_last_margin = doneq_edge - q_edge
echo "zero_bin = $&zero_bin"
echo "mag_zero = $&mag_zero"
echo "unsettled = $&unsettled"
echo "set_last_margin_ps = $&set_last_margin"
if first_outcome = 1 and last_outcome = 0
  echo "middle_codes = $&middle"
else
  echo "capture_deadline: the sweep must start with a clean capture and end with a blocked strobe"
end
.endc
.end
