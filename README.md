# nectime

nectime is the error quantizer of a buck converter's digital control loop on IHP SG13G2. One
double-tail latched comparator, clocked at 100 MHz from 1.2 V, gives the sign of V_FB - V_REF. A
16-tap current-starved delay line, launched by a replica of the comparator and frozen by capture
latches when the latch decides, reads the decision time. Because a latch decides in a time that
grows with ln(1/|dV|), the frozen taps are a logarithmic measure of the error. A small encoder
turns them into a sign, a 4-bit magnitude and a valid flag. This is the soft comparator: one
well-matched comparator in place of a window flash.

```
CLK --+--> nectime_comp --OUTP/OUTN--> nectime_done --DONE--> nectime_capture --Q[1..16]--+
      |      ^ VFB, VREF     ^ VBL           | SIGN             ^ TAP[1..16]              |
      |      |               |               v                  |                         v
      +--> nectime_dline (launch replica, 16 taps, guard taps) --+----- TEND ------> rtl/nectime_enc.sv
             ^ IREF (10 uA)                                                  SIGN_O, MAG[3:0], VALID
```

The circuits are hand-written SPICE subcircuits on sg13_lv devices in `cells/`, one block a file.
The encoder is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim and
Verilator. Benches are plain ngspice decks in `benches/`, and the measurements that read their
waveforms are Tcl in `meas/`, tested with tcltest in `tests/`.

## Results

The figures come from one run of `bash .ci/run` in a fresh clone of commit 28a6eaf with an empty
HOME (every configuration in `signoff/`, whole), on the schematic with estimated wire loads for the
channel's rows and on the extracted layout for the drawn blocks' own rows. That run ended SIGNOFF
OPEN for the channel and the delay line and SIGNOFF PASS for the comparator and the done detector.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, ramp through zero | 0 cycles | 0 cycles | tt | schematic | met |
| function_corners, the same ramp | 0 cycles | 0 cycles | all four | schematic | met |
| sign_5mv, 100 cycles | 0 cycles | 0 cycles | all four | schematic | met on the schematic, not yet on the extracted core |
| code_monotonic | 0 reversals | 0 reversals | all four | schematic | met |
| code_count, 1 to 50 mV | at least 6 codes | 6 codes (10 at tt) | ss_cold | schematic | met |
| code_count_stretch | at least 8 codes | 6 codes | ss_cold | schematic | missed (stretch) |
| latency at 1 mV and zero | 5 ns | 4.51 ns | ss_hot | schematic | met on the schematic, not yet on the extracted core |
| offset_sigma, 30 samples | 2.5 mV | 2.28 mV | ss_hot | schematic with mismatch | met |
| offset_sigma_stretch | 1.5 mV | 2.28 mV | ss_hot | schematic with mismatch | missed (stretch) |
| noise (estimate from .noise) | 1 mV rms | 0.49 mV rms | tt | schematic | met |
| power | 150 uW | 160.7 uW | tt | schematic | open |
| trip_mean (own row) | within 0.3 mV | within 0.01 mV | all four | schematic | met |
| overdrive_recovery (own row) | 0 cycles | 0 cycles | all four | schematic | met |
| encoder_cosim (own row) | 0 checks | 0 checks | tt | d_cosim | met |
| model_agreement, logic, flow rows | | not built | | | open |

The drawn blocks each have a configuration of kind analog with their own rows, at the four corners (extracted, same run):

| Block | Configuration | DRC, LVS | Own row on the extracted block | Area |
|---|---|---|---|---|
| Comparator | signoff/nectime_comp.toml | clean, match | comp_sign: 0 wrong signs from 300 mV to 1 mV | 39.6 um x 32.1 um |
| Done detector | signoff/nectime_done.toml | clean, match | done_delay 507 ps at ss_cold (at most 700 ps), no false firing | 23.6 um x 10.1 um |
| Delay line | signoff/nectime_dline.toml | clean, match | dline_order: open, the drawn taps are too slow | 246 um x 83 um |

The planted faults are tests/faults/iref_open.patch (the line's IREF pin open, caught by
function_tt) and tests/faults/short_ties.patch (rail ties drawn only at one end of a block, caught
by the kit's DRC and by the project's own rule script). The channel benches still simulate the
schematic of every block, for the reasons in `signoff/pending` (extracted_core). Rows that are
not met, and parts not built yet, are listed there with their reasons. The corner table of the
latch time constant against the tap delay is in `doc/corners.md`, and the crossing runs are in
`doc/crossings.md`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Comparator | cells/nectime_comp.spice | VDD VSS CLK INP INN VBL OUTP OUTN |
| Done detector | cells/nectime_done.spice | VDD VSS OUTP OUTN DONE SIGN |
| Delay line | cells/nectime_dline.spice | VDD VSS CLK VFB VREF IREF VBL TAP1..TAP16 TEND |
| Capture latches | cells/nectime_capture.spice | VDD VSS DONE TEND TAP1..TAP16 Q1..Q16 |
| Channel | cells/nectime_channel.spice | VDD VSS CLK VFB VREF IREF DONE SIGN Q1..Q16 TEND |
| Encoder | rtl/nectime_enc.sv | clk tend rst_n done sign q[15:0], sign_o mag[3:0] valid |

CLK high is evaluation and CLK low is reset. V_REF is 0.6 V and IREF is 10 uA. The encoder
registers at the rise of TEND. With DONE high, MAG = min(15, 16 - ones(Q)) and SIGN_O = SIGN. With
DONE low at TEND (no decision, as at zero error) it gives the zero bin, MAG 0 and SIGN_O 0. VALID
rises when a code loads at TEND and falls at the next CLK rise, so a cycle without TEND leaves it low.

## Sign-off

The project is judged by `signoff`, the sign-off tool that this project needs on PATH (`signoff
help` describes it). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the ramp through zero at tt and prints each step's dV, SIGN_O, MAG and VALID |
| `make test` | what CI runs: the Tcl tests, the stimulus check, the offset search against a known source, the own rule script on the drawn blocks, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the comparator, the done detector and the delay line in Magic (build/layout/*.gds) |
| `make rules` | the project's own check of LU.b and the wide-metal spacing on every drawn block |
| `make layout-png` | the layout pictures in doc/ |
| `make corners` | the tracking table in doc/corners.md, from the track bench at the four corners |
| `make crossings` | each block's shortest bench and the track bench at the crossings, into doc/crossings.md (outside CI) |
| `make cosim` | builds the encoder's d_cosim library with Verilator |

The tools used are ngspice, Verilator, Magic, Tcl with tcltest, GNU make, patch and the IHP SG13G2
PDK under `$PDK_ROOT`; the layout pictures use KLayout's Python module ($PYTHON_EXE). `.ci/run` installs the Debian packages and runs `make test`.

## Documents

- `doc/design_review.rst`: the review of the plan, case by case, with what covers each.
- `doc/design-notes.md`: each design failure with its cause and fix.
- `doc/corners.md`: tau, t_d and the landing taps at each corner.
- `doc/crossings.md`: the block benches at the crossings of the supply, temperature and process ranges.
- `doc/*_layout.png`: the drawn blocks.
- `doc/cpu-time.md`: CPU time of each bench and of CI.
