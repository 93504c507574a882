nectime encoder in d_cosim, codes, zero bin, bubble and VALID

.param vdd=1.2
.include encoder.inc

* SUPPLY AND CLOCK
VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)

* STROBE
* TEND rises 2.3 ns after each CLK rise and returns after CLK falls. The fifth
* strobe (44.3 ns) is left out on purpose.
VTEND TEND 0 PWL(0 0
+ 4.3n 0 4.35n {vdd} 8n {vdd} 8.05n 0
+ 14.3n 0 14.35n {vdd} 18n {vdd} 18.05n 0
+ 24.3n 0 24.35n {vdd} 28n {vdd} 28.05n 0
+ 34.3n 0 34.35n {vdd} 38n {vdd} 38.05n 0
+ 54.3n 0 54.35n {vdd} 58n {vdd} 58.05n 0
+ 64.3n 0 64.35n {vdd} 68n {vdd} 68.05n 0
+ 74.3n 0 74.35n {vdd} 78n {vdd} 78.05n 0)

* RESET
* Released at 3.2 ns, after the first CLK rise and before its TEND.
VRSTN RSTN 0 PWL(0 0 3.2n 0 3.25n {vdd})

* DECISION PATTERNS
* Each cycle's inputs are set 1 ns after the previous CLK fall and hold through its TEND.
*  cycle  DONE SIGN  taps set        code
*  0      1    1     Q1-Q3           +13
*  1      1    0     Q1-Q8           -8
*  2      0    1     Q1-Q16          zero bin
*  3      1    1     Q1-Q5, Q7       +10 (bubble at Q6)
*  4      1    0     Q1-Q4           -12, no TEND
*  5      1    0     none            -15
*  6      1    1     Q1-Q16          +0
*  7      1    0     Q1-Q12          -4
VDONE DONE 0 PWL(0 {vdd} 18n {vdd} 18.05n 0 28n 0 28.05n {vdd})
VSIGN SIGN 0 PWL(0 {vdd} 8n {vdd} 8.05n 0 18n 0 18.05n {vdd} 38n {vdd} 38.05n 0
+ 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0)
VQ1 Q1 0 PWL(0 {vdd} 48n {vdd} 48.05n 0 58n 0 58.05n {vdd})
VQ2 Q2 0 PWL(0 {vdd} 48n {vdd} 48.05n 0 58n 0 58.05n {vdd})
VQ3 Q3 0 PWL(0 {vdd} 48n {vdd} 48.05n 0 58n 0 58.05n {vdd})
VQ4 Q4 0 PWL(0 0 8n 0 8.05n {vdd} 48n {vdd} 48.05n 0 58n 0 58.05n {vdd})
VQ5 Q5 0 PWL(0 0 8n 0 8.05n {vdd} 38n {vdd} 38.05n 0 58n 0 58.05n {vdd})
VQ6 Q6 0 PWL(0 0 8n 0 8.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd})
VQ7 Q7 0 PWL(0 0 8n 0 8.05n {vdd} 38n {vdd} 38.05n 0 58n 0 58.05n {vdd})
VQ8 Q8 0 PWL(0 0 8n 0 8.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd})
VQ9 Q9 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd})
VQ10 Q10 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd})
VQ11 Q11 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd})
VQ12 Q12 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd})
VQ13 Q13 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0)
VQ14 Q14 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0)
VQ15 Q15 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0)
VQ16 Q16 0 PWL(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0)

* ENCODER
XENC VDD 0 CLK TEND RSTN DONE SIGN
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ SIGN_O MAG3 MAG2 MAG1 MAG0 VALID nectime_encoder

.control
set num_threads=1
save vdd sign_o mag3 mag2 mag1 mag0 valid
tran 10p 80n

* OUTPUT WORD
* The outputs are resampled on the 10 ps grid, so a check point is read by index
* rather than by meas, whose printout would look like a figure.
linearize
let half = 0.5*v(vdd)
let word = 32*(v(sign_o) gt half) + 16*(v(mag3) gt half) + 8*(v(mag2) gt half)
+ + 4*(v(mag1) gt half) + 2*(v(mag0) gt half) + (v(valid) gt half)

* CHECK POINTS
* The code follows the inputs, which stand in for the capture latches. Before each
* TEND (1 ns after the CLK rise) VALID is low, and under reset too. After it (1 ns
* after TEND) VALID is high. Where the fifth strobe is missing, VALID stays low.
compose times values 2.6n 3.6n 5.3n 13n 15.3n 23n 25.3n 33n 35.3n
+ 43n 45.3n 53n 55.3n 63n 65.3n 73n 75.3n
compose expect values 58 58 59 16 17 0 1 52 53
+ 24 24 30 31 32 33 8 9

let enc_errors = 0
let index = 0
while index < length(times)
  let at = times[index]
  let sample = floor(at/10p + 0.5)
  let got = word[sample]
  let want = expect[index]
  let sign_out = floor(got/32)
  let magnitude = floor((got - 32*sign_out)/2)
  let valid_out = got - 32*sign_out - 2*magnitude
  echo "check at $&at s: sign_o $&sign_out, mag $&magnitude, valid $&valid_out (word $&got, expected $&want)"
  if got ne want
    let enc_errors = enc_errors + 1
  end
  let index = index + 1
end

echo "enc_errors = $&enc_errors"
.endc

.end
