* TRIP POINT SEARCH
* Successive approximation on the comparator's own decision, one clock cycle a step, inside one
* transient, as in benches/search.inc. It is centred on the trip point of the comparator run
* and has no check cycles, to keep the bench within its CPU time. The including deck sets
* record, outp and outn, and the vectors center, range (both rounded to 1 uV), first_read,
* period, steps and after. VSAR is left at the trip point and the transient paused.
.control
let supply = @vdd[dc]
let low = center - range
let high = center + range
echo "supply $&supply" > $record
echo "range $&low $&high" >> $record

let read_at = first_read
let end_time = first_read + (steps - 1) * period + after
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
  alter vsar dc = $&input
  delete all
  if step < steps
    let read_at = read_at + period
    stop when time > $&read_at
    resume
  end
end
.endc
