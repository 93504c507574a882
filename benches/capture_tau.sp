nectime captured DONE on the deadline, resolution time constant and window
* DONE leads TEND by a lead that a bisection brings to the point where DONEQ no longer sets.
* Closer to that point the delay from DONE to DONEQ grows by tau for each e-fold, which is the
* tau of the MTBF argument. The window T_0 follows from the delay 0.1 ps from that point against
* the delay 300 ps from it: t(lead) = t(far) + tau ln(T_0 / lead).
* Each step is its own short transient from the reset state. One transient with the DONE source
* altered in each reset phase was tried first, and its critical lead moved by more than 1e-3 ps
* from cycle to cycle, so it could not resolve the points close to the critical lead.
.param vdd=1.2
.param tend_first=1.2n
.param lead_coarse=350p
.param lead_fine=0
.csparam tend_first={tend_first}

* LEAD
* The lead is split in two parameters because alterparam takes a value in six digits. The
* coarse part is fixed after the first steps and the fine part, which stays small, carries the
* rest of the search. DONE stays high for 8.5 ns, longer than DONEQ takes to resolve 1e-5 ps
* from the critical lead at ss_cold.
VSPLIT SPLIT 0 PULSE(0 {vdd} {tend_first - lead_coarse - lead_fine} 50p 50p 8.5n 20n)
VSTROBETAP STROBETAP 0 PULSE(0 {vdd} {tend_first} 50p 50p 0.5n 20n)
.include capture.inc

.control
set num_threads=1
save decided doneq
let supply = @vdd[dc]
let half = supply / 2

* Every vector that outlives a transient is made here, before the first one, because each
* transient opens a new plot that hides vectors made in the one before.
let low = 0
let high = 700e-12
let mid = 0
let step = 0
let base = 0
let fine = 0
let fine_low = 0
let fine_high = 0
let critical_ps = 0
let offsets = vector(4)
let offsets[0] = 1e-13
let offsets[1] = 1e-17
let offsets[2] = 300e-12
let offsets[3] = 1e-15
let delays = vector(4)
let index = 0
let t_done = -1
let t_doneq = -1

* COARSE BISECTION
while step < 14
  let mid = (low + high) / 2
  alterparam lead_coarse = $&mid
  reset
  tran 2p 9n 0 20p
  meas tran v_doneq find v(doneq) at=8.9e-9
  if v_doneq > half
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
  tran 2p 9n 0 20p
  meas tran v_doneq find v(doneq) at=8.9e-9
  if v_doneq > half
    let fine_high = fine
  else
    let fine_low = fine
  end
  let step = step + 1
end
let critical_ps = 1e12 * (base + fine_high)
echo "critical_lead_ps = $&critical_ps"

* DELAYS BEYOND THE CRITICAL LEAD
* 0.1 ps, 1e-5 ps, 300 ps and 1e-3 ps beyond it.
while index < 4
  let fine = fine_high + offsets[index]
  alterparam lead_fine = $&fine
  reset
  tran 2p 9n 0 20p
  let t_done = -1
  let t_doneq = -1
  meas tran t_done when v(decided)=$&half rise=1
  meas tran t_doneq when v(doneq)=$&half rise=1
  if t_done < 0 or t_doneq < t_done
    echo "capture_tau: DONEQ did not set beyond the critical lead"
    quit 1
  end
  let delays[index] = t_doneq - t_done
  let index = index + 1
end

let delay_near_ps = 1e12 * delays[0]
let delay_closer_ps = 1e12 * delays[1]
let delay_far_ps = 1e12 * delays[2]
let tau_ps = (delay_closer_ps - delay_near_ps) / ln(1e4)
let window_ps = 0.1 * exp((delay_near_ps - delay_far_ps) / tau_ps)
echo "done_to_doneq_near_ps = $&delay_near_ps"
echo "done_to_doneq_closer_ps = $&delay_closer_ps"
echo "done_to_doneq_far_ps = $&delay_far_ps"

* The point at 1e-3 ps must lie on the same log law, or the near points are not yet
* in the latch's small-signal range.
let delay_middle_ps = 1e12 * delays[3]
let law_error_ps = delay_middle_ps - delay_near_ps - tau_ps * ln(100)
echo "done_to_doneq_middle_ps = $&delay_middle_ps"
echo "law_error_ps = $&law_error_ps"
echo "tau_ps = $&tau_ps"
echo "window_ps = $&window_ps"
.endc
.end
