* TRIP POINT SEARCH
* Successive approximation on the comparator's own decision, one clock cycle a
* step, all inside one transient: the run pauses just before each CLK fall, the
* decision is read, VSAR takes its next level and the transient resumes. The
* new level settles through the pin's RC in the reset phase that follows.
* The including deck sets record, outp and outn, and the vectors first_read
* (the first pause), period, range, steps and after (time the transient runs
* on past the last check). Four checks 0.5 mV either side of the result, each run twice,
* show that the decision repeats with the same mismatch. VSAR is left at the
* trip point and the transient paused, so a deck with after > 0 can resume it.
.control
let supply = @vdd[dc]
* The range reaches about one final step further above zero, rounded to 1 uV so
* that its ends print exactly (the record is replayed from them). Zero then lies
* about half a final step from every level the search applies, because a channel
* without mismatch trips within microvolts of zero and a level on its trip point
* would leave the latch undecided at the read.
let low = -range
let high = range + floor(2e6 * range / 2^steps + 0.5) * 1e-6
echo "supply $&supply" > $record
echo "range $&low $&high" >> $record

let checks = 4
let last_read = first_read + (steps + checks - 1) * period
let read_at = first_read
let end_time = last_read + after
let input = (low + high) / 2
alter vsar dc = $&input
stop when time > $&read_at
tran 10p $&end_time 0 100p

let step = 0
repeat $&steps
  let step = step + 1
  let last = length(time) - 1
  let positive = $outp
  let negative = $outn
  let positive = positive[last]
  let negative = negative[last]
  echo "step $&step $&input $&positive $&negative" >> $record
  if positive > negative
    let high = input
  else
    let low = input
  end
  let input = (low + high) / 2
  if step = steps
    let trip = input
    let input = trip + 0.5e-3
  end
  alter vsar dc = $&input
  delete all
  let read_at = read_at + period
  stop when time > $&read_at
  resume
end

let check = 0
repeat $&checks
  let check = check + 1
  let last = length(time) - 1
  let positive = $outp
  let negative = $outn
  let positive = positive[last]
  let negative = negative[last]
  echo "check $&input $&positive $&negative" >> $record
  if check < checks
    let input = 2 * trip - input
    alter vsar dc = $&input
    delete all
    let read_at = read_at + period
    stop when time > $&read_at
    resume
  end
end
alter vsar dc = $&trip
delete all
.endc
