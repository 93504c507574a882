# nectime datasheet

nectime is a soft comparator for the error path of a buck converter's digital control loop, on
IHP SG13G2 (sg13_lv devices, 1.2 V). Each cycle of a 100 MHz clock it gives the sign of
V_FB - V_REF and a 4-bit logarithmic measure of its size. One double-tail latched comparator
decides, and its decision time, which grows with ln(1/|dV|), is read by a 16-tap delay line that
is frozen when the latch splits. A small registered encoder turns the frozen taps into SIGN_O,
MAG[3:0] and VALID.

Every figure below names its source (model, schematic or extracted layout) and the run that made
it. "CI run 98dffb7" is the whole `signoff run` of every configuration inside `bash .ci/run` in a
fresh clone of commit 98dffb7, with the comparator, done detector and delay line extracted
(Magic, capacitance only) and the capture latches as a schematic with estimated wire loads.

## Operation

CLK high is evaluation and CLK low is reset. At the CLK rise the comparator and a saturated
replica of it start together. The replica decides at t_sat, the comparator's decision time far
above its knee, and launches the line through a delay that matches the capture latches' own.
The comparator decides at

    t = t_sat + tau ln(V_knee / |dV - V_os|)    for |dV - V_os| < V_knee, t_sat above it.

When its outputs split, the done detector fires and the capture latches freeze the taps that the
wavefront has passed. Tap k rises about (k + 1) tap delays t_d after the launch, so an input
freezes n = (tau / t_d) ln(V_knee / |dV - V_os|) - 1 taps. The encoder registers the frozen taps,
DONE and SIGN at TEND, the rise of the fourth guard tap, and gives MAG = min(15, 16 - ones(Q)).
A large error decides early and reads a high MAG, and a small one reads a low MAG. An error too
small to decide before the deadline, zero among them, reads the zero bin (SIGN_O 0, MAG 0,
VALID high). VALID rises when a code loads at TEND and falls at the next CLK rise, so a cycle
without TEND leaves it low.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V analog supply and ground |
| CLK | in | 100 MHz clock from the system, high for evaluation |
| VFB | in | feedback voltage, through 1 kOhm with 0.5 pF at the pin |
| VREF | in | reference voltage, 0.6 V nominal, through 1 kOhm with 0.5 pF at the pin |
| IREF | in | 10 uA reference current into the line's bias diode, from an outside source |
| rst_n | in | encoder reset, active low, released from a flip-flop on CLK within 1 ns of its rise |
| SIGN_O | out | 1 when V_FB > V_REF, 0 in the zero bin |
| MAG[3:0] | out | log-magnitude code, 15 for the largest errors, 0 in the zero bin |
| VALID | out | a code has loaded since the last CLK rise |

The channel's internal ports (DONE, SIGN, Q1 to Q16 and TEND, between the analog blocks and the
encoder) are listed in README.md.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| CLK frequency | | 100 | | MHz |
| CLK duty cycle | | 50 | | % |
| IREF | | 10 | | uA |
| V_REF (see below) | 0.5 | 0.6 | 0.8 | V |
| Source impedance at VFB and VREF | | 1 | | kOhm |

The usable V_REF range comes from the ramp runs below. The ramp
through zero (33 cycles from -60 to +60 mV, the function rows' bench) ran with V_REF moved, on the
extracted core (`signoff sim signoff/nectime.toml ramp --corner C --at vref=V` on the tree of commit 426d5b9, which made V_REF a
parameter of benches/channel.inc, and for tt at 0.5 and 0.8 V on commit 09d1984; the cells and
layouts of both are those of commit 61a1290):

| V_REF (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.45 | 0 errors | | 2 cycles with VALID low | |
| 0.5 | 0 errors | 0 errors | 0 errors | 0 errors |
| 0.75 | 0 errors | | 0 errors | |
| 0.8 | 0 errors | 0 errors | 0 errors | 0 errors |

At 0.45 V and ss_cold the first two cycles gave no TEND before the CLK fall, and the later cycles
read higher codes than at 0.6 V (1 mV read MAG 5 and 6, and every error of 36 mV or more MAG 15),
which points to a slower launch replica at the low common mode. That case was not run further.

## Results

Each row of the specification with its margin, from the clean-clone CI run of commit 98dffb7
(`bash .ci/run`, every configuration whole). "Extracted core" is the comparator, detector and
line from their layouts with the capture latches as a schematic.

| Row | Limit | Worst figure | Margin | Corner | Source |
|---|---|---|---|---|---|
| Offset sigma, 30 samples | 2.5 mV | 1.52 mV | 0.98 mV | ss_hot | extracted comparator with mismatch |
| Sign at 5 mV and more, 100 cycles | 0 cycles | 0 | met | all four | extracted core |
| Code monotonic, 1 to 50 mV | 0 steps | 10 steps (1 at tt) | missed | ff_cold | extracted core |
| Distinct codes, 1 to 50 mV | at least 6 | 6 (10 to 12 elsewhere) | 0 | ff_cold | extracted core |
| Latency at 1 mV and zero | 5 ns | 4.86 ns | 0.14 ns | ss_hot | extracted core, encoder without gate delays |
| Noise | 1 mV rms | 0.37 mV rms | 0.63 mV | tt | .noise estimate, extracted comparator |
| Power | 150 uW | 231.6 uW | missed by 81.6 uW | tt | extracted core |
| Model agreement | 1 code | 1 code | 0 | all four | model against the extracted core |
| Ramp through zero | 0 cycles | 0 | met | all four | extracted core |
| Encoder bench | 0 failures | 0 of 781 checks | met | | RTL and model |
| Reset test | 0 unknown outputs | 0 | met | | RTL |
| Set-up slack, routed encoder | 0 ns | 0.111 ns | 0.111 ns | fast | routed encoder, 5 % derate |
| Hold slack, routed encoder | 0 ns | 0.031 ns | 0.031 ns | slow | routed encoder, 5 % derate |
| Routing violations | 0 | 0 | met | | routed encoder |
| Trip point at nominal (own row) | within 0.3 mV | 0.20 mV | 0.10 mV | ff_cold | extracted core |
| Recovery from 50 mV (own row) | 0 cycles | 2 (1 at tt) | missed | ff_cold | extracted core |

The code rows and the recovery row miss at tt and ff_cold because the smallest errors there decide
after the deadline before TEND and read the zero bin. The tap slows like a logic gate over
corners while the latch does not, and three recorded attempts found no tap that tracks the latch
and still meets the latency at ss_hot. The power row misses because the drawn line, its replica
and the offset-sized comparator take more than their budget. Both stand in signoff/pending with
their reasons.

## Timing

The analog part decides and strobes within the evaluation phase, and the encoder registers at
TEND. The table gives the model bench's block runs (extracted comparator, detector and line,
schematic capture latches; `signoff sim signoff/nectime.toml model --corner tt,ss_hot,ss_cold,ff_cold`
on commit c8ef6f7 of the model bench) and the routed encoder's static timing (`make flow`, commit
bfc03c6, 5 % derate).

| Parameter | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| CLK to decision far above the knee (t_sat) | 2.16 | 2.86 | 2.63 | 1.84 | ns |
| CLK to TEND | 3.14 | 4.61 | 4.40 | 2.38 | ns |
| TEND to MAG settled, routed encoder at the slow Liberty corner | | 3.60 | | | ns |
| CLK to SIGN_O, MAG and VALID in the channel bench (latency row) | | 4.86 | 4.63 | | ns |

The latency row's figures come from the channel with the encoder in d_cosim, which has no gate
delays. The routed encoder registers the frozen taps at TEND and counts after the register, so in
silicon MAG settles about 3.6 ns after TEND at the slow corner, 8.2 to 8.3 ns after CLK at ss_hot
(TEND at 4.61 ns in the model bench, 4.69 ns in doc/corners.md). A
consumer flip-flop on the next CLK rise still meets its set-up time with 0.6 ns to spare. A count
in front of the register cannot work, because a decision just before the deadline leaves Q
settled only about 0.2 ns before TEND.

## Metastability

A decision that lands on the deadline before TEND makes the captured DONE and the Q outputs
change as the encoder's register samples them, so a register flip-flop can be left metastable.
Its failure rate is

    lambda = f_CLK * rho * T_0 * exp(-t_r / tau_ff),

with rho the probability density, per second, of a decision landing at the deadline, T_0 and
tau_ff the flip-flop's window and resolution time constant, and t_r the time that it has to
resolve before the consumer samples. With the error near zero, as in regulation, the input is
noise of some rms sigma around the trip point, and the decision time t = t_sat + tau ln(V_knee/|x|)
gives rho = 2 phi(x/sigma) (x/sigma) / tau at the input x that decides at the deadline. Its largest
value, 0.484 / tau at x = sigma, is taken here whatever sigma and the deadline are.

tau_ff and T_0 come from benches/flop_tau.sp (`signoff sim signoff/nectime.toml flop_tau`, tree of
commit 09d1984, sg13g2_dfrbpq_1 from the kit's netlists): a bisection on the set-up time, then the
clock-to-Q delay 0.1 ps and 1e-5 ps from the critical point, and 300 ps from it. t_r assumes a
consumer flip-flop on the next CLK rise: 10 ns less CLK to TEND, the 3.6 ns from TEND to MAG at the
slow Liberty corner (taken at every corner) and 0.2 ns of set-up.

| Corner | tau_ff (ps) | T_0 (ps) | Comparator tau (ps) | t_r (ns) | MTBF, consumer on the next CLK rise | MTBF, with a second flip-flop one cycle later |
|---|---|---|---|---|---|---|
| tt | 35.4 | 349 | 147.7 | 3.06 | 4e29 s | beyond 1e100 s |
| ss_hot | 60.5 | 1793 | 223.9 | 1.59 | 660 s | 4e74 s |
| ss_cold | 172.4 | 196 | 190.3 | 1.80 | 0.7 ms | 1e22 s |
| ff_cold | 18.9 | 243 | 110.1 | 3.82 | 8e79 s | beyond 1e100 s |

The register's own flip-flop resolves slowly at ss_cold (1.08 V, -40 C), where its latch loop has
little gain. A consumer on the next CLK rise is therefore not safe at the slow corners, and the
system must take SIGN_O, MAG and VALID through a second flip-flop on CLK, a cycle later, which
gives at least 1e22 s at every corner.

## Stability and start-up

The IP has no feedback amplifier and no self-biased block. Its only bias is the line's NMOS diode,
which takes IREF from an outside source, and the PMOS diode of the VBL branch mirrored from it.
Neither has a loop that could oscillate or a second stable state to start in, so no start-up
circuit is needed. The comparator, the replica and the line are clocked and reset every cycle,
and every bench starts from the reset state (CLK low, latch outputs low, line cleared) with
nodesets on those nodes, so each operating point converges on its own. The channel decides and
encodes its first cycle after the CLK rise at 5 ns in the function rows' ramp at every corner.

## Area

| Block | Area (um^2) | Source |
|---|---|---|
| Comparator | 1163 | drawn, layout/nectime_comp.tcl |
| Done detector | 267 | drawn, layout/nectime_done.tcl |
| Delay line with replica, bias and TEND | 11233 | drawn, layout/nectime_dline.tcl |
| Capture latches | | schematic, not drawn |
| Encoder, standard cells (187 cells) | 2642 | routed, `make flow` on commit bfc03c6 |
| Encoder, core | 9117 | same run, 25 % core utilisation |
| Encoder, die (132 um x 132 um) | 17429 | same run |

The drawn blocks' areas are the figures that the sign-off tool reports for their configurations in
the clean-clone CI run of commit 98dffb7.

## Error budget

A code is one tap delay of decision time, and decision time moves by tau for each e-fold of the
error, so an input-referred error dV at an error e moves the code by (tau / t_d) dV / e, and a
timing error dt moves it by dt / t_d, which is an input error of e dt / tau. tau / t_d is 3.03,
2.88, 2.46 and 3.38 at tt, ss_hot, ss_cold and ff_cold (model bench, commit c8ef6f7). The table
gives each source as one sigma at the corner where it is largest, at errors of 5 and 20 mV.

| Source | Figure | Run | At 5 mV | At 20 mV |
|---|---|---|---|---|
| Offset | 1.52 mV sigma (ss_hot; 1.40 at tt, 1.19 at ss_cold) | offset row, 30 samples, extracted comparator, CI run 98dffb7 | 1.52 mV, 0.88 codes | 1.52 mV, 0.22 codes |
| Noise | 0.37 mV rms | noise row, .noise estimate, tt, CI run 98dffb7 | 0.37 mV, 0.22 codes | 0.37 mV, 0.06 codes |
| Tap mismatch | 3.6 ps rms of tap times about a straight line, 9.2 ps at most; 4.25 ps rms a tap delay | dline_line, 10 mismatch samples, tt, extracted line, cells and layouts of commit 61a1290 | 0.12 mV, 0.07 codes | 0.49 mV, 0.07 codes |
| Launch mismatch | 43 ps sigma of the replica's decision, which moves every tap | same run | 1.5 mV, 0.89 codes | 5.9 mV, 0.89 codes |
| Supply, static | 50 mV lands at tap 4, 7 and 9 to 10 at 1.08, 1.2 and 1.32 V, about 0.25 codes for 10 mV; the trip point moves 0.02 mV over the range | track at tt with `--at vdd=1.08,1.32` and offset at tt with `--samples 0 --at vdd=1.08,1.2,1.32`, tree of commit 73e2434 | 0.4 mV for 10 mV of supply | 1.7 mV for 10 mV of supply |

- Offset and noise shift the trip point, so they matter most near zero, where they decide the
  sign. At 5 mV the offset row's worst sigma leaves 3.3 sigma, so about one untrimmed part in
  1000 has its trip point more than 5 mV off and reads a 5 mV error of one polarity with the wrong
  sign. The sign row holds at the nominal trip point.
- The replica's decision time spreads over the samples as a timing error common to every tap. It
  shifts all codes of a part alike by up to about one code at 1 sigma. The comparator's own
  decision-time spread at large inputs, which would add to or cancel it, was not run.
- The tap mismatch stays below a tenth of a code, so it does not limit the code.
- Supply moves the code through tau / t_d and t_sat, not through the trip point. The figure is
  for a static supply; ripple within a cycle was not run.

## Model

model/nectime_model.sv is a real-number SystemVerilog model of the analog part, run in Icarus
behind the unchanged encoder. Its parameters come from block runs at each corner inside the model
bench (doc/model.md). The bench also runs the channel's own sweep of 16 errors from 1 to 50 mV from
the trip point, and the model agrees with it within one code at every corner. `make transfer` sweeps
the model from -60 to +60 mV in 0.1 mV steps at each corner with 30 offset samples and noise, and
doc/model.md gives the code transfer, its edge widths and its misses.

## Curves

![Decision time against input at the four corners](decision_time.png)

Decision time against input, comparator and detector extracted, from the track bench at the four
corners (`make corners` on commit 62edb84, drawn by `make curves`). At ff_cold the +2, +1 and -1 mV
cycles have no decision time in that run's record, so they have no point.

![Latch tau and tap delay over corners](tracking.png)

tau, t_d and their ratio at the four corners, from model/parameters.txt (model bench on commit
4690181, drawn by `make curves`).

![Model code transfer at the four corners](transfer.png)

The model's code transfer with 30 offset samples and noise at each corner (`make transfer`, the
parameters of commit 4690181).

![Comparator layout](nectime_comp_layout.png)
![Done detector layout](nectime_done_layout.png)
![Delay line layout](nectime_dline_layout.png)
![Routed encoder](encoder_layout.png)

The drawn blocks from `make layout-png` (commit 61a1290's layout scripts) and the routed encoder
from `make flow-png` (commit bfc03c6).
