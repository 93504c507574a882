* TRIP POINT SEARCH
* Successive approximation on the comparator's own decision, one clock cycle a
* step, with VSAR in series with the error source. The including deck sets the
* variables record, outp and outn and the vector search_stop (the time at which
* the decision is read, before the first CLK fall) first. Four checks 0.5 mV either side of the
* result, each run twice, show that the decision repeats with the same mismatch.
.control
* Vectors that outlive one transient are made before the first one.
let supply = @vdd[dc]
let trip = 0
let low = -0.15
let high = 0.15
echo "supply $&supply" > $record
echo "range $&low $&high" >> $record

let step = 0
repeat 15
  let step = step + 1
  let input = (low + high) / 2
  alter vsar dc = $&input
  tran 10p $&search_stop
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
end

let trip = (low + high) / 2
repeat 2
  foreach side 1 -1
    let input = trip + $side * 0.5e-3
    alter vsar dc = $&input
    tran 10p $&search_stop
    let last = length(time) - 1
    let positive = $outp
    let negative = $outn
    let positive = positive[last]
    let negative = negative[last]
    echo "check $&input $&positive $&negative" >> $record
  end
end
alter vsar dc = $&trip
.endc
