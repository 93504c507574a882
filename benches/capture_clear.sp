nectime capture latches, set by a full strobe and cleared with DONE low

* CYCLES
* DONE is high 4 ns of every 10 ns, as in the channel, where it falls after the CLK fall and
* stays low through the next CLK rise. Every tap is high and TEND stays low, so each rise of
* DONE sets all 16 latches and the captured DONE with an uncut strobe, and each low phase must
* clear all 17. Three cycles, so a latch that clears once but not after a later set is counted.
.param period=10n
.param cycles=3
.param done_rise=1n
.param done_high=4n
.csparam period={period}
.csparam cycles={cycles}
.csparam done_rise={done_rise}
.csparam done_high={done_high}

VSPLIT SPLIT 0 PULSE(0 {vdd} {done_rise} 50p 50p {done_high} {period})
VSTROBETAP STROBETAP 0 0
.include capture.inc

.control
set num_threads=1
save decided doneq q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
let stop_time = done_rise + cycles * period
tran 10p $&stop_time 0 50p

* Each cycle is read twice: 1 ns before DONE falls, where all 17 must be set, and 0.2 ns before
* DONE rises again, where all 17 must be clear. A latch is stuck when it reads above half the
* supply at the second point.
let half = @vdd[dc] / 2
let stuck_most = 0
let unset_most = 0
let cycle = 1
while cycle <= cycles
  let t_set = done_rise + (cycle - 1) * period + done_high - 1n
  let t_clear = done_rise + cycle * period - 200p
  let stuck = 0
  let unset = 0
  foreach node doneq q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
    meas tran v_set find v($node) at=$&t_set
    meas tran v_clear find v($node) at=$&t_clear
    if v_set < half
      let unset = unset + 1
      echo "cycle $&cycle: $node not set 1 ns before DONE falls ($&v_set V)"
    end
    if v_clear > half
      let stuck = stuck + 1
      echo "cycle $&cycle: $node still set 0.2 ns before DONE rises ($&v_clear V)"
    end
  end
  if stuck > stuck_most
    let stuck_most = stuck
  end
  if unset > unset_most
    let unset_most = unset
  end
  let cycle = cycle + 1
end

* RESULTS
echo "unset_latches = $&unset_most"
echo "stuck_latches = $&stuck_most"
.endc
.end
