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
      |      ^ VFB, VREF                     | SIGN             ^ TAP[1..16]              |
      |                                      v                  |                         v
      +--> nectime_dline (launch replica, 16 taps, guard gates) -+----- TEND ------> rtl/nectime_enc.sv
             ^ IREF (5 uA)                                                   SIGN_O, MAG[3:0], VALID
```

The circuits are hand-written SPICE subcircuits on sg13_lv devices in `cells/`, one block a file.
The encoder is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim and
Verilator. Benches are plain ngspice decks in `benches/`, and the measurements that read their
waveforms are Tcl in `meas/`, tested with tcltest in `tests/`.

## Results

The channel's figures come from one run of `bash .ci/run` in a fresh clone of commit 7d31d8e with
an empty HOME (every configuration in `signoff/`, whole), except where a row names another run.
The channel's rows simulate the extracted comparator, done detector and delay line with its
replica (Magic, capacitance only), with the capture latches as a schematic with estimated wire
loads. The drawn blocks' own rows run on each block alone, extracted. The model, logic and flow
rows run the real-number model and the encoder in Icarus and the encoder through OpenROAD.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, ramp through zero | 0 cycles | 0 cycles | tt | extracted core | met |
| function_corners, the same ramp | 0 cycles | 0 cycles | all four | extracted core | met |
| sign_5mv, 100 cycles | 0 cycles | 0 cycles | all four | extracted core | met |
| code_monotonic | 0 steps | 0 steps | all four | extracted core | met |
| code_count, 1 to 50 mV | at least 6 codes | 7 codes (8 at tt, ss_hot and ff_cold) | ss_cold | extracted core | met |
| code_count_stretch | at least 8 codes | 7 codes | ss_cold | extracted core | missed (stretch) |
| latency at 1 mV and zero | 5 ns | 4.55 ns settled (4.30 ns at ss_cold): CLK to TEND 3.459 ns plus the routed decode's 1.088 ns | ss_hot | extracted core to TEND, routed encoder after it | met |
| offset_sigma, 30 samples | 2.5 mV | 1.75 mV (1.38 to 1.75) | ss_hot | extracted comparator with mismatch | met |
| offset_sigma_stretch | 1.5 mV | 1.75 mV | ss_hot | extracted comparator with mismatch | missed (stretch) |
| noise (estimate from .noise) | 1 mV rms | 0.37 mV rms | tt | extracted comparator | met |
| power | 150 uW | 218.6 uW | tt | extracted core | open |
| model_agreement | 1 code | 1 code (0 at ss_hot), `signoff sim` of the model bench on commit a044125 | tt, ss_cold and ff_cold | model against the extracted core | met |
| logic_bench | 0 checks | 0 of 6,666 checks failed | tt | RTL and model, Icarus | met |
| logic_reset | 0 outputs | 0 unknown outputs, three reset schedules | tt | RTL, Icarus | met |
| flow_setup | 0 ns or more | -0.206 ns, with Q and the captured DONE 0.33 ns after TEND (0.124 ns with them at TEND), `sh flow/run.sh` on commit 0be0c62 | slow | routed encoder | open |
| flow_hold | 0 ns or more | 0.304 ns | fast | routed encoder | met |
| flow_violations | 0 | 0 | | routed encoder | met |
| trip_mean (own row) | within 0.3 mV | 0.0002 mV | all four | extracted core | met |
| overdrive_recovery (own row) | 0 cycles | 0 cycles | all four | extracted core | met |
| encoder_cosim (own row) | 0 checks | 0 checks | tt | d_cosim | met |
| clk_to_tend (own row) | 3.5 ns | 3.459 ns (3.216 ns at ss_cold) | ss_hot | extracted core | met |
| tend_to_output (own row) | 1.2 ns | 1.422 ns: 0.33 ns to the latch outputs and 1.088 ns of decode, the same run | slow Liberty with the ss_cold ratio | routed encoder | open |
| latency_band (own row) | 5 ns | 5.005 ns (4.708 ns at ss_hot) | ss_cold | extracted core, routed decode per input | open |
| latency_band_low_ref (own row) | 5 ns | 4.994 ns | ss_hot, V_REF 0.5 V | extracted core, routed decode per input | met |
| inputs_by_tend (own row) | 0 cycles | 25 cycles of 29 (20 at ss_hot) | ss_cold | extracted core | open |
| inputs_by_tend_low_ref (own row) | 0 cycles | 23 cycles of 29 | ss_hot, V_REF 0.5 V | extracted core | open |
| decode_table (own row) | 0 ps | 0 ps | slow Liberty with the ss_cold ratio | routed encoder | met |
| capture_deadline (own row) | 0 cycles | 0 cycles | tt, ss_hot and ss_cold | capture latches, schematic | met |
| capture_clear (own row) | 0 latches | 0 latches in 30 samples | tt and ss_cold, both at 1.08 V and -40 C | capture latches with mismatch, schematic | met |
| capture_set (own row) | 0 latches | 0 latches in 30 samples | tt and ss_cold, both at 1.08 V and -40 C | capture latches with mismatch, schematic | met |

The capture_clear and capture_set figures come from `signoff run` of a scratch configuration with
those two rows on the tree of commit 8304b5f. In the CI run of commit 7d31d8e the operating point
of 2 of their 60 samples failed to converge, and the capture benches now set the node that held
it.

The latency bench reads the encoder in d_cosim with no gate delay, so its 3.480 ns (3.244 ns at
ss_cold) is the time of TEND, not of SIGN_O, MAG and VALID settled. The settled figure for 1 mV
and an exact zero is TEND plus the routed encoder's slowest path, 4.55 ns at ss_hot and 4.30 ns at
ss_cold, 0.45 ns inside the 5 ns (doc/timing.md). The band bench (benches/latency_band.sp) runs
errors near zero, where the decision comes just before TEND, and adds each encoder input's own
routed decode delay to its last move. It settles within 5 ns at ss_hot at both ends of V_REF and
at 5.005 ns at ss_cold, where a Q latch whose tap rose as the strobe ended took 809 ps after TEND
to settle, in a cycle that reads the zero bin. In 20 to 25 of its 29 cycles an encoder input
moves after TEND, which the flow's constraints do not cover.

The capture latch's keeper is switched off by DONE during the clear and by STROBE during the set,
so neither fights it, and its strobe reaches the rail at ss_cold. With the kit's mismatch no
latch stays set or stays clear at 1.08 V and -40 C. The comparator's stage-2 tail is a switch, so
the latch saturates within 1.5 ns of CLK at ss_hot, and the delay line, launched by a replica of
the same scheme, tracks it closely enough that 1 mV lands on tap 9 to 12 at every corner
(doc/corners.md). Power is 218.6 uW against 150 uW, with the levers that would close it not yet
built. The open rows stand in `signoff/pending` with the project's own figures that are not met
(t_sat with the channel's load on DONE, the replica's lead over corners, N_1mV at tt, ss_hot and
ff_cold, the guard, the code count of 8 and the drawn line's area).

The drawn blocks each have a configuration of kind analog with their own rows, at the four corners (extracted, same run):

| Block | Configuration | DRC, LVS | Own rows on the extracted block | Area |
|---|---|---|---|---|
| Comparator | signoff/nectime_comp.toml | clean, match | comp_sign: 0 wrong signs from 300 mV to 1 mV; comp_t_sat: 1.483 ns at ss_hot (at most 1.5 ns) and 0.940 ns at tt (at most 1.1 ns); comp_tail: 101 uA at the metastable point at ss_cold (at least 30 uA) | 30.9 um x 36.3 um |
| Done detector | signoff/nectime_done.toml | clean, match | done_delay 507 ps at ss_cold (at most 700 ps), no false firing | 23.6 um x 10.1 um |
| Delay line | signoff/nectime_dline.toml | clean, match | dline_order: no tap or TEND out of order | 122.6 um x 88.6 um |

The planted faults are tests/faults/iref_open.patch (the line's IREF pin wired apart in the
channel, caught by function_tt), tests/faults/tail_narrow.patch (the comparator's tail switch
drawn 1 um wide in place of 6 um, which moves the model's tau from 85 to 109 ps and its T_SAT from
1.04 to 1.27 ns at tt, by the model bench on a patched copy of commit ce292db, and is caught by
comp_t_sat in signoff/nectime_comp.toml at 1.825 ns), tests/faults/short_ties.patch (rail ties drawn only at one end of a
block, caught by the kit's DRC and by the project's own rule script) and
tests/faults/vote_term_dropped.patch (the encoder's bubble vote without its outer term, caught by
logic_bench). Rows that are not met, and the project's own figures that are not met, are listed in
`signoff/pending` with their reasons. The output contract (SIGN_O, MAG and VALID settled at the
CLK fall, split at TEND into 3.5 ns before it and 1.2 ns after it) and the MTBF of a decision on
the deadline are in doc/datasheet.md. The timing chain with measured figures is in
`doc/timing.md`, the corner table of the latch time constant against the tap delay is in
`doc/corners.md`, and the crossing runs, made on the schematic before the blocks were drawn, are
in `doc/crossings.md`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Comparator | cells/nectime_comp.spice | VDD VSS CLK INP INN OUTP OUTN |
| Done detector | cells/nectime_done.spice | VDD VSS OUTP OUTN DONE SIGN |
| Delay line | cells/nectime_dline.spice | VDD VSS CLK VFB VREF IREF TAP1..TAP16 TEND |
| Capture latches | cells/nectime_capture.spice | VDD VSS DONE TEND TAP1..TAP16 Q1..Q16 DONEQ |
| Channel | cells/nectime_channel.spice | VDD VSS CLK VFB VREF IREF DONE SIGN Q1..Q16 TEND |
| Encoder | rtl/nectime_enc.sv | clk tend rst_n done sign q[15:0], sign_o mag[3:0] valid |
| Model | model/nectime_model.sv | clk dv v_n, done sign q[15:0] tend t_decision |

CLK high is evaluation and CLK low is reset. V_REF is 0.6 V and IREF is 5 uA. The encoder
decodes SIGN_O and MAG straight from the capture latches, which hold until they clear after the CLK
fall. Its DONE is the captured DONE, the output of a seventeenth capture latch whose tap is the
inverse of TEND, so a strobe that TEND cuts sets it after every Q latch. A 3-input majority vote
mends a single flipped tap, and with DONE high MAG = min(15, 16 - taps) and SIGN_O = SIGN. With
DONE low (no decision by the deadline, as at zero error) it gives the zero bin, MAG 0 and SIGN_O 0.
TEND clocks VALID, which rises at TEND and falls at the next CLK rise, so a cycle without TEND
leaves it low. A consumer samples the three outputs at the CLK fall.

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
| `make logic` | the encoder's self-checking bench around the model and its reset test, in Icarus |
| `make flow` | the encoder through the stock OpenROAD flow at 100 MHz (build/flow) |
| `make decode-table` | the routed decode delay of each encoder input group from build/flow, into meas/decode_delay.txt |
| `make cell-ratio` | the delay of a chain of the encoder's kit cells at ss_cold over ss_hot, from the kit's cell netlists (build/cell_ratio) |
| `make flow-png` | the picture of the routed encoder in doc/ |
| `make model-parameters RUN=...` | the model bench at the four corners, into model/parameters.txt (RUN names the run) |
| `make transfer` | the model's code transfer from -60 to +60 mV with offset and noise at each corner (doc/model.md, doc/transfer.png), outside CI |
| `make curves LABEL=...` | the datasheet's decision-time and tracking plots from the corner table's run |

The tools used are ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts
(`$FLOW_HOME`), Magic, Tcl with tcltest, GNU make, patch and the IHP SG13G2 PDK under `$PDK_ROOT`;
the layout pictures use KLayout's Python module ($PYTHON_EXE), and the datasheet's curves
(`make transfer`, doc/curves.tcl) use gnuplot (Debian's gnuplot-nox), outside CI. `.ci/run` installs the Debian packages and runs `make test`.

## Documents

- `doc/datasheet.md`: what the IP does, its ports, conditions, timing, results, error budget, metastability and area.
- `doc/model.md`: the model's parameters at each corner and its code-transfer sweeps.
- `model/nectime_model.sv`: the real-number model; `tb/`: the encoder's bench and reset test; `flow/`: the encoder's OpenROAD flow.
- `doc/design_review.rst`: the review of the plan, case by case, with what covers each.
- `doc/design-notes.md`: each design failure with its cause and fix.
- `doc/corners.md`: tau, t_d and the landing taps at each corner.
- `doc/crossings.md`: the block benches at the crossings of the supply, temperature and process ranges.
- `doc/*_layout.png`: the drawn blocks.
- `doc/cpu-time.md`: CPU time of each bench and of CI.
