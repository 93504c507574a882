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

All figures come from one run of `bash .ci/run` (whole `signoff run signoff/nectime.toml`) in a
fresh clone of commit f0c4f5c with an empty HOME, on the schematic with estimated wire loads. That
run ended with the offset search range at +-40 mV, which 16 of the 90 offset samples exceeded; the
search now covers +-150 mV.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, ramp through zero | 0 cycles | 0 cycles | tt | schematic | met |
| function_corners, the same ramp | 0 cycles | 0 cycles | all four | schematic | met |
| sign_5mv, 100 cycles | 0 cycles | 0 cycles | all four | schematic | met |
| code_count, 1 to 50 mV | at least 6 codes | 6 codes | ss_cold, ff_cold | schematic | met |
| code_count_stretch | at least 8 codes | 6 codes | ss_cold, ff_cold | schematic | missed (stretch) |
| code_monotonic | 0 reversals | 4 reversals | ff_cold | schematic | open |
| latency at 1 mV and zero | 5 ns | not printed (+1 mV after -1 mV reads negative) | ss_hot, ss_cold | schematic | open |
| offset_sigma | 2.5 mV | about 18 mV (25 of 30 samples) | tt | schematic, 30 samples | open |
| noise (estimate from .noise) | 1 mV rms | 1.69 mV rms | tt | schematic | open |
| power | 150 uW | 196 uW | tt | schematic | open |
| encoder_cosim (own row) | 0 checks | 0 checks | tt | d_cosim | met |
| model_agreement, logic, flow rows | | not built | | | open |

The planted fault (tests/faults/iref_open.patch) opens the delay line's IREF pin, and function_tt
catches it with 63 error cycles of 63 (`signoff sim` of the ramp at tt on a patched copy of commit
fddf3df).

Every figure above comes from the schematic with estimated wire loads, since no block is drawn yet.
Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`.
The corner table of the latch time constant against the tap delay is in `doc/corners.md`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Comparator | cells/nectime_comp.spice | VDD VSS CLK INP INN VBL OUTP OUTN |
| Done detector | cells/nectime_done.spice | VDD VSS OUTP OUTN DONE SIGN |
| Delay line | cells/nectime_dline.spice | VDD VSS CLK VREF IREF VBL TAP1..TAP16 TEND |
| Capture latches | cells/nectime_capture.spice | VDD VSS DONE TAP1..TAP16 Q1..Q16 |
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
| `make test` | what CI runs: the Tcl tests, the stimulus check, the offset search against a known source, then `signoff run` on each configuration in `signoff/` |
| `make corners` | the tracking table in doc/corners.md, from the track bench at the four corners |
| `make cosim` | builds the encoder's d_cosim library with Verilator |

The tools used are ngspice, Verilator, Tcl with tcltest, GNU make, patch and the IHP SG13G2 PDK
under `$PDK_ROOT`. `.ci/run` installs the Debian packages and runs `make test`.

## Documents

- `doc/design_review.rst`: the review of the plan, case by case, with what covers each.
- `doc/design-notes.md`: each design failure with its cause and fix.
- `doc/corners.md`: tau, t_d and the landing taps at each corner.
- `doc/cpu-time.md`: CPU time of each bench and of CI.
