nectime done detector: delay from a latch split, and no firing on the common-mode rise
.include ../cells/nectime_done.spice

VDD VDD 0 {vdd}

* LATCH OUTPUTS
* Both outputs rise together to the latch's metastable level (0.45 V) and sit
* there for 1 ns, then one output goes high and the other falls, as in a decision.
* Cycle 1 splits toward OUTP, cycle 2 toward OUTN. Edges are 100 ps and the
* sources have the latch's output resistance.
VP P 0 PWL(0 0 1n 0 1.1n 0.45 2.1n 0.45 2.2n {vdd} 5n {vdd} 5.1n 0 11n 0 11.1n 0.45 12.1n 0.45 12.2n 0 15n 0)
VN N 0 PWL(0 0 1n 0 1.1n 0.45 2.1n 0.45 2.2n 0 5n 0 11n 0 11.1n 0.45 12.1n 0.45 12.2n {vdd} 15n {vdd} 15.1n 0)
RP P OUTP 2k
RN N OUTN 2k

XDUT VDD 0 OUTP OUTN DONE SIGN nectime_done

* LOADS
* DONE drives the 16 capture-latch enables, SIGN the encoder input.
XLOAD_DONE DONE 0 cparasitic c=45f
XLOAD_SIGN SIGN 0 cparasitic c=5f

.control
set num_threads=1
tran 5p 20n
let half = @vdd[dc] / 2
meas tran early max v(done) from=1n to=2.1n
meas tran early_two max v(done) from=11n to=12.1n
meas tran split_p when v(outp)=$&half rise=1
meas tran done_p when v(done)=$&half rise=1 from=2n
meas tran split_n when v(outn)=$&half rise=1
meas tran done_n when v(done)=$&half rise=1 from=12n
meas tran sign_p find v(sign) at=4n
meas tran sign_n find v(sign) at=14n
let delay_ps = 1e12 * max(done_p - split_p, done_n - split_n)
let false_fires = (early gt half) + (early_two gt half)
let sign_errors = (sign_p lt half) + (sign_n gt half)
print delay_ps false_fires sign_errors
.endc
