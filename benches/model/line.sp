nectime model fit: delay line with its replica and the capture latches
.include "SIGNOFF_HEADER"
.include "SIGNOFF_NETLIST"
.include "PDK_STDCELL"

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd} $ bench clock and DONE driver

* IREF comes from a current source. The channel benches' PMOS mirror stopped this run with
* 'timestep too small' on its gate at reltol 1e-3, before trtol was set to 1.
IREF VDD IREF 5u

* CLOCK
VCLKSRC CLKSRC 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
XCLKDRIVE CLK CLKSRC VDDB 0 sg13g2_buf_4

* INPUTS
* The comparator is the line's load on CLK, so it decides as it does in the channel, here at
* 10 mV of alternating sign.
VREFSRC REFSRC 0 0.6
VERR FBSRC REFSRC PULSE(-0.01 0.01 10.05n 50p 50p 9.95n 20n)
RREF REFSRC VREF 1k
CREF VREF 0 0.5p
RFB FBSRC VFB 1k
CFB VFB 0 0.5p

* DONE
* DONE rises DELAY ns after the clock source's edge (DELAY is the level of VDELAY) and falls
* 0.5 ns after CLK falls, as the detector's does in reset. The control section moves DELAY
* from cycle to cycle. The edge is shaped here and driven by a standard cell onto the
* channel's DONE load.
VRAMP RAMP 0 PULSE(0 10 5n 9.99n 10p 0 10n)
VDELAY DELAY 0 DC 4.9
BDONE DONESRC 0 V = {vdd} / (1 + exp(-100 * (v(ramp) - v(delay)))) / (1 + exp(100 * (v(ramp) - 5.5)))
XDONEDRIVE DECIDED DONESRC VDDB 0 sg13g2_buf_4

* BLOCKS
XCOMP VDD 0 CLK VFB VREF OUTP OUTN nectime_comp
XDETECT VDD 0 OUTP OUTN OWNDONE SIGN nectime_done
XLINE VDD 0 CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TEND nectime_dline
XCAPTURE VDD 0 DECIDED TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 DONEQ nectime_capture

* RESET STATE
* The channel's reset nodesets under this deck's names, written by the bench's script.
.nodeset v(iref)={vdd/2+0.05} v(clk)=0
.include "line_reset.inc"

* LOADS
* The channel's wire estimates, and the capture latches' DONE load in place on the detector.
XWIRE_OWNDONE OWNDONE 0 cparasitic c=45f
XWIRE_OUTP OUTP 0 cparasitic c=2f
XWIRE_OUTN OUTN 0 cparasitic c=2f
CSIGN SIGN 0 5f
XWIRE_DECIDED DECIDED 0 cparasitic c=20f
.include "ROOT/benches/model/loads.inc"

.control
set num_threads=1
option reltol=RELTOL trtol=1
save clk decided doneq tend tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
let supply = @vdd[dc]
let vh = supply / 2

* FIRST CYCLES
* DONE comes after TEND, so nothing is captured. The line starts about 100 ps late in the
* first cycle after the operating point, and the replica's input node (62 kOhm a pin, 0.34 pF)
* takes its kicks for three cycles more: tap 1 came 57, 12.5, 4 and 0.1 ps late in the first
* four cycles at ff_cold. So the taps are timed after LINE_WARM_UP warm-up cycles, a count that
* benches/model/run.tcl fills in from meas/model.tcl, which drops the same cycles. The run is
* those, the cycle that times the taps and four capture trials.
let period = 10e-9
let start = 5e-9 + LINE_WARM_UP * period
let read_at = start + 4.8e-9
let cycles = LINE_WARM_UP + 5
let end_time = 5e-9 + cycles * period
stop when time > $&read_at
tran 10p $&end_time 0 100p
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran rise{$k} when v(tap$k)=$&vh rise=1 td=$&start
  let rise{$k} = rise{$k} - start
end

* CAPTURE POINT SEARCH
* DONE is placed so that tap 8 rises the trial capture delay after it. Each tap captured or
* not bounds the capture delay from one side, and the next trial is the middle of what is
* left. The delay counts from DONE's source, so it holds the driver's delay too: about 590 ps
* at ss_hot, past the 512 ps that this search once started from. After the first trial what is
* left is about one tap, and each trial after it halves that. Only scalars are used, because a
* vector made in the paused transient's plot is stretched onto its time scale when the run
* resumes.
let low = 0
let high = 1024e-12
repeat 4
  let trial = (low + high) / 2
  let delay = rise8 - trial
  let delay_ns = 1e9 * delay
  alter vdelay dc = $&delay_ns
  delete all
  let start = start + period
  let read_at = read_at + period
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let level = q{$k}[last]
    let bound = rise{$k} - delay
    if level > vh
      if bound > low
        let low = bound
      end
    else
      if bound < high
        let high = bound
      end
    end
  end
end
delete all
resume

set wr_singlescale
set wr_vecnames
linearize
wrdata line.txt clk decided doneq tend tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
.endc
.end
