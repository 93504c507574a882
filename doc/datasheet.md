# nectime datasheet

nectime is a soft comparator for the error path of a buck converter's digital control loop, on
IHP SG13G2 (sg13_lv devices, 1.2 V). Each cycle of a 100 MHz clock it gives the sign of
V_FB - V_REF and a 4-bit logarithmic measure of its size. One double-tail latched comparator
decides, and its decision time, which grows with ln(1/|dV|), is read by a 16-tap delay line that
is frozen when the latch splits. A small encoder decodes the frozen taps into SIGN_O, MAG[3:0]
and VALID.

Every figure below names its source (model, schematic or extracted layout) and the run that made
it. "CI run 98dffb7", "CI run 713f62e", "CI run ce292db", "CI run 4940eed", "CI run 7d31d8e" and "CI run 5e4b474" are the whole `signoff run` of every configuration inside
`bash .ci/run` in a fresh clone of that commit, with the comparator, done detector and delay line
extracted (Magic, capacitance only) and the capture latches as a schematic with estimated wire
loads.

## Operation

CLK high is evaluation and CLK low is reset. At the CLK rise the comparator and a saturated
replica of it start together. The replica decides at t_sat, the comparator's decision time far
above its knee, and its detector copy's last two inverters launch the line.
The comparator decides at

    t = t_sat + tau ln(V_knee / |dV - V_os|)    for |dV - V_os| < V_knee, t_sat above it.

When its outputs split, the done detector fires and the capture latches freeze the taps that the
wavefront has passed. Tap k rises about (k + 1) tap delays t_d after the launch, so an input
freezes n = (tau / t_d) ln(V_knee / |dV - V_os|) - 1 taps. The encoder decodes the frozen taps
straight from the capture latches, gated by the captured DONE (a seventeenth latch that sets after
every Q of its strobe), and gives MAG = min(15, 16 - n). A 3-input majority vote in front of the
decode limits a single flipped tap to one code. A large error decides early and reads a high
MAG, and a small one reads a low MAG. An error too small to decide before the deadline, zero among
them, reads the zero bin (SIGN_O 0, MAG 0). TEND, the rise of the line's guard output, clocks
VALID. VALID rises at TEND and falls at the next CLK rise, so a cycle without TEND leaves it low.
The code holds until the capture latches clear after the CLK fall, and a consumer samples SIGN_O,
MAG and VALID at the CLK fall.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V analog supply and ground |
| CLK | in | 100 MHz clock from the system, high for evaluation |
| VFB | in | feedback voltage, through 1 kOhm with 0.5 pF at the pin |
| VREF | in | reference voltage, 0.6 V nominal, through 1 kOhm with 0.5 pF at the pin |
| IREF | in | 5 uA reference current into the line's bias diode, from an outside source |
| rst_n | in | encoder reset, active low, clears VALID; released from a flip-flop on CLK within 0.8 ns of its rise |
| SIGN_O | out | 1 when V_FB > V_REF, 0 in the zero bin |
| MAG[3:0] | out | log-magnitude code, 15 for the largest errors, 0 in the zero bin |
| VALID | out | TEND has come since the last CLK rise, so the code at the CLK fall is this cycle's |

The channel's internal ports (DONE, SIGN, Q1 to Q16 and TEND, between the analog blocks and the
encoder) are listed in README.md.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| CLK frequency | | 100 | | MHz |
| CLK duty cycle | | 50 | | % |
| IREF | | 5 | | uA |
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

Each row of the specification with its margin, from CI run 7d31d8e unless the row names another
run. "Extracted core" is the comparator, detector and line from their layouts with the capture
latches as a schematic.

| Row | Limit | Worst figure | Margin | Corner | Source |
|---|---|---|---|---|---|
| Offset sigma, 30 samples | 2.5 mV | 1.75 mV (1.38 to 1.75) | 0.75 mV | ss_hot | extracted comparator with mismatch |
| Sign at 5 mV and more, 100 cycles | 0 cycles | 0 | met | all four | extracted core |
| Code monotonic, 1 to 50 mV | 0 steps | 0 | met | all four | extracted core |
| Distinct codes, 1 to 50 mV | at least 6 | 7 (8 at tt, ss_hot and ff_cold) | 1 | ss_cold | extracted core |
| Latency at 1 mV and zero, settled | 5 ns | 4.55 ns (4.30 ns at ss_cold) | 0.45 ns | ss_hot | CLK to TEND on the extracted core plus the routed encoder's 1.088 ns |
| Noise | 1 mV rms | 0.37 mV rms | 0.63 mV | tt | .noise estimate, extracted comparator |
| Power | 150 uW | 218.6 uW | missed by 68.6 uW | tt | extracted core |
| Model agreement | 1 code | 1 code (0 at ss_hot) | met | tt, ss_cold and ff_cold | model against the extracted core, model bench on commit a044125 |
| Ramp through zero | 0 cycles | 0 | met | all four | extracted core |
| Encoder bench | 0 failures | 0 of 6,666 checks | met | | RTL and model |
| Reset test | 0 unknown outputs | 0 | met | | RTL |
| Set-up slack, routed encoder | 0 ns | -0.206 ns | missed by 0.206 ns | slow | routed encoder, 5 % derate, Q and the captured DONE 0.33 ns after TEND, `sh flow/run.sh` on commit 0be0c62 |
| Hold slack, routed encoder | 0 ns | 0.304 ns | 0.304 ns | fast | routed encoder, 5 % derate |
| Routing violations | 0 | 0 | met | | routed encoder |
| Trip point at nominal (own row) | within 0.3 mV | 0.0002 mV | 0.30 mV | all four | extracted core |
| Recovery from 50 mV (own row) | 0 cycles | 0 | met | all four | extracted core |
| CLK to TEND (own row) | 3.5 ns | 3.459 ns | 0.041 ns | ss_hot | extracted core |
| TEND to outputs (own row) | 1.2 ns | 1.422 ns | missed by 0.222 ns | slow Liberty with the ss_cold ratio | routed encoder, 5 % derate, the same run |
| Settled over the zero band (own row) | 5 ns | 5.005 ns (4.708 ns at ss_hot) | missed by 0.005 ns | ss_cold | extracted core, routed decode per input |
| The same at V_REF 0.5 V (own row) | 5 ns | 4.994 ns | 0.006 ns | ss_hot | extracted core, routed decode per input |
| Encoder inputs settled by TEND (own row) | 0 cycles | 25 of 29 (20 at ss_hot, 23 at ss_hot with V_REF 0.5 V) | missed | ss_cold | extracted core |
| Decode table against the flow (own row) | 0 ps | 0 ps | met | slow Liberty with the ss_cold ratio | routed encoder |
| Capture deadline, middle codes (own row) | 0 cycles | 0 | met | tt, ss_hot and ss_cold | capture latches, schematic |
| Capture latches stuck set or left clear, 30 samples (own rows) | 0 latches | 0 | met | tt and ss_cold at 1.08 V and -40 C | capture latches with mismatch, schematic, tree of commit 8304b5f |
| CLK to DONE at 300 mV, comparator bench (own row) | 1.5 ns (1.1 ns at tt) | 1.483 ns (0.940 ns at tt) | 0.017 ns | ss_hot | extracted comparator and detector, 45 fF on DONE |

The power row misses because the line, its replica, the comparator and the capture latches all
take more than their budgets. It stands in signoff/pending with its reason, with the band rows.
The set-up slack and TEND to outputs miss because the flow times Q and the captured DONE at their
real arrival, up to 0.33 ns after TEND (next section); they stand in signoff/pending too.

## Timing

A consumer samples SIGN_O, MAG and VALID at the CLK fall, 5 ns after the CLK rise, in a flip-flop
of the kit, and they hold until the capture latches clear after the fall. The 5 ns are split at
TEND. The capture path from DONE is longer than the line's guard after tap 16, so the captured DONE
of a decision just before TEND sets up to 0.33 ns after TEND at ss_hot (latency_band runs, CI run
36a0e68), and the Q latches of a captured decision set before it. The routed encoder's figures time
Q and the captured DONE at that arrival (LATCH_LATE in flow/config.mk) and SIGN at TEND. The race
at the deadline, a latch caught between levels, is the subject of the next section.

| Segment | Budget | Figure | Corner | Source |
|---|---|---|---|---|
| CLK to TEND | 3.5 ns | 3.459 ns (3.216 ns at ss_cold) | ss_hot | latency bench, extracted core, CI run 7d31d8e |
| TEND to SIGN_O, MAG and VALID settled | 1.2 ns | 1.422 ns: 0.33 ns to the latch outputs and 1.088 ns of decode from Q (1.076 ns before the ratio) | slow Liberty with the ss_cold ratio | routed encoder, `sh flow/run.sh` on commit 0be0c62 |
| Consumer set-up before the CLK fall | 0.2 ns | 0.19 ns | slow | sg13g2_dfrbp_1, kit Liberty |
| Hold after the CLK fall | 0.16 ns | 0.64 ns (SIGN falls first) | ff_cold | extracted core, tree of commit 09ed383 |
| CLK to SIGN_O, MAG and VALID settled (latency row), 1 mV and zero | 5 ns | 4.55 ns (4.30 ns at ss_cold) | ss_hot | CLK to TEND and the decode from Q, CI run 7d31d8e |

The routed encoder is timed with the flow's own constraints (flow/constraint.sdc) and the latch
outputs' late arrival (flow/final.tcl). TEND is a clock of CLK's period whose source latency runs
from 1.4 ns to 3.5 ns after the CLK rise, SIGN settles by it and Q and the captured DONE 0.33 ns
after it, and the outputs are due 0.2 ns before the CLK fall and held 0.16 ns after it, at the
slow and fast Liberty corners with a 5 % derate. With the latch outputs that late the set-up slack
is -0.206 ns, so the encoder's part is missed for a decision just before TEND; with them at TEND
it is 0.124 ns. ss_cold has no Liberty,
so the slow figure is scaled by 1.0112, the ratio of a chain of the routed encoder's own cells
simulated at ss_cold and ss_hot from the kit's cell netlists (benches/cell_ratio.tcl).

The analog part meets its share at the slow corners. TEND comes 3.459 ns after CLK at ss_hot and
3.216 ns at ss_cold, so with the encoder's 1.09 ns the code of a decision whose latches settle
by TEND, 1 mV among them, settles 4.55 ns after CLK at ss_hot, 0.45 ns before the CLK fall. The chain segment by segment is in
doc/timing.md. The latency bench itself reads 3.480 ns (3.244 ns at ss_cold, CI run 7d31d8e): it
decodes in d_cosim with no gate delay, so its figure is TEND. The 4.55 ns holds for 1 mV and an
exact zero. The band bench, which adds each encoder input's routed decode delay to its last move,
settles errors near zero within 4.708 ns at ss_hot and 4.994 ns at ss_hot with V_REF 0.5 V, and
within 5.005 ns at ss_cold, where a Q latch whose tap rose as the strobe ended settled 809 ps after
TEND in a cycle that reads the zero bin. That row stands in signoff/pending.

Per corner, from the model bench's block runs (extracted comparator, detector and line, schematic
capture latches; model/parameters.txt, model bench on commit a044125):

| Parameter | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| CLK to decision far above the knee (t_sat) | 1.05 | 1.67 | 1.39 | 0.73 | ns |
| CLK to TEND | 2.15 | 3.39 | 3.16 | 1.46 | ns |
| DONE to the captured DONE | 0.26 | 0.43 | 0.44 | 0.17 | ns |

At tt and ff_cold the comparator follows the log law up to 300 mV, so the model puts its knee at
300 mV and t_sat is the law's value there.

## Metastability

A decision that lands on the deadline makes the strobe that TEND cuts too short to set the captured
DONE cleanly, so its latch can be left between levels. It then settles later than a clean capture,
with the delay growing by the latch's tau for each e-fold closer the decision came to the critical
point. At the slow corners the captured DONE and the Q latches of such a decision can settle after
TEND, so MAG can change after it too, as well as SIGN_O. A failure is a consumer flip-flop that
samples SIGN_O while it is still moving and has not resolved by the time its output is used.

With the error near zero, as in regulation, the input is noise of some rms sigma around the trip
point, and the decision time t = t_sat + tau ln(V_knee/|x|) gives a density of decisions in time of
rho = 2 phi(x/sigma) (x/sigma) / tau at the input x that decides at the deadline. Its largest value,
0.484 / tau, is used here whatever sigma is.

For a consumer at the CLK fall the captured DONE must have settled a decode time and a set-up time
before the fall, D_max after DONE. It fails in the cycles whose decision lands within
T_c exp(-(D_max - t_c) / tau_c) of the critical point, with tau_c and T_c the capture race's time
constant and window and t_c its delay far from the critical point:

    lambda_fall = f_CLK * rho * T_c * exp(-(D_max - t_c) / tau_c).

For a consumer a cycle later, SIGN_O is sampled at the CLK fall by a first flip-flop and used from a
second one a cycle later. The first can be caught by a transition of SIGN_O within its own window
T_ff, and has t_r of 10 ns less its set-up and clock-to-Q to resolve. The density of those
transitions is taken as rho itself, an upper bound for a latch whose delay grows as the decision
nears the critical point:

    lambda_later = f_CLK * rho * T_ff * exp(-t_r / tau_ff).

At the slow corners the figures below are for the present comparator and capture latch. tau_c,
T_c and t_c come from benches/capture_tau.sp (`signoff sim signoff/nectime.toml capture_tau` at
ss_hot and ss_cold on commit e0ba797, capture latches as a schematic), the comparator's tau from
the model bench (model/parameters.txt, commit a044125), and tau_ff and T_ff from benches/flop_tau.sp (kit
sg13g2_dfrbpq_1, tree of commit 6bc2571). D_max takes TEND at 3.5 ns (the contract's latest), the
critical decision that lead before it (critical_lead_ps of the same runs, 300 and 308 ps), the
routed decode from the captured DONE (957 ps, meas/decode_delay.txt) and 0.2 ns of set-up. t_r is
9.5 ns.

| Corner | Comparator tau (ps) | tau_c (ps) | T_c (ps) | t_c (ps) | D_max (ns) | MTBF, consumer at the CLK fall | tau_ff (ps) | T_ff (ps) | MTBF, consumer a cycle later |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 152.5 | 67.4 | 103 | 466 | 0.64 | 0.4 us | 113.1 | 19.0 | 5e29 s |
| ss_cold | 144.0 | 257 | 11.9 | 475 | 0.65 | 0.5 us | 183.7 | 123.2 | 7e14 s |

At tt and ff_cold the same bench (runs on commit f1f9d2b, before the captured DONE's set stack was
narrowed) does not resolve the race of this latch: the point 1e-3 ps from
the critical lead misses the log law through the points at 0.1 and 1e-5 ps by more than the tau
they give. The figures that this table gave there before were made for the current-source
comparator and the earlier latch, so they are left out.

In the channel a zero input decides at much the same point in every cycle, some 230 to 300 ps
before TEND at ss_cold, close to the race's critical lead (doc/design-notes.md, "Ready time over
the zero band"), so the race is met far more often than the density above suggests. A consumer at
the CLK fall is therefore not safe at the slow corners. The system must take
SIGN_O, MAG and VALID through a second flip-flop a cycle later, which gives at least 7e14 s
(about 2e7 years) at ss_cold.

## Stability and start-up

The IP has no feedback amplifier and no self-biased block. Its only bias is the line's NMOS diode,
which takes IREF from an outside source. It has no loop that could oscillate or a second stable state to start in, so no start-up
circuit is needed. The comparator, the replica and the line are clocked and reset every cycle,
and every bench starts from the reset state (CLK low, latch outputs low, line cleared) with
nodesets on those nodes, so each operating point converges on its own. The channel decides and
encodes its first cycle after the CLK rise at 5 ns in the function rows' ramp at every corner; that
ramp starts from the operating point, with the line's bias already settled. After power-up the codes
are right only once the line's bias has settled from IREF, and VALID does not show this.

## Area

| Block | Area (um^2) | Source |
|---|---|---|
| Comparator | 1163 | drawn, layout/nectime_comp.tcl |
| Done detector | 267 | drawn, layout/nectime_done.tcl |
| Delay line with replica, bias and TEND | 10704 | drawn, layout/nectime_dline.tcl |
| Capture latches | | schematic, not drawn |
| Encoder, standard cells (91 cells) | 1034 | routed, flow bench of CI run 713f62e |
| Encoder, core (about 85 um x 83 um, snapped to the rows) | 7025 | same run |
| Encoder, die (120 um x 120 um) | 14400 | same run |

The drawn blocks' areas are the figures that the sign-off tool reports for their configurations in
CI run ce292db, and the encoder's come from the flow of CI run 713f62e. The encoder's die is set by the platform's power straps, not by its cells.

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
behind the encoder. Its parameters come from block runs at each corner inside the model
bench (doc/model.md). The bench also runs the channel's own sweep of 16 errors from 1 to 50 mV from
the trip point, and the model agrees with it within one code at every corner. `make transfer` sweeps
the model from -60 to +60 mV in 0.1 mV steps at each corner with 30 offset samples and noise, and
doc/model.md gives the code transfer, its edge widths and its misses.

## Curves

The three curves below were drawn before the switched-tail comparator and name their runs. They
have not been redrawn, because gnuplot, which `make curves` and `make transfer` call, is not
installed on this machine; the corner table of doc/corners.md has the current figures.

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

The drawn blocks from `make layout-png` (the layout scripts of commit ce292db) and the routed encoder
from `make flow-png` (the flow of CI run 713f62e).
