# Model

model/nectime_model.sv is an event-driven real-number model of the comparator, the done detector, the delay line and the capture latches. The project's encoder (rtl/nectime_enc.sv) runs unchanged behind it. At each CLK rise it takes x = dV - V_OS + v_n and a decision time

    t = T_SAT + TAU ln(V_KNEE / |x|)   for |x| < V_KNEE,   t = T_SAT above it,

freezes tap k (1 to 16) if it rises no later than t, where tap k rises at T_LAUNCH + (k + 1) T_D, sets the sign at t, Q at t + T_CAPTURE and the captured DONE at t + T_DONEQ when t + T_DONEQ is no later than T_TEND (a decision after that is not captured at all, as TEND cuts the capture strobe), raises TEND at T_TEND and clears everything at the CLK fall. The encoder's code is read at the CLK fall. All times are in ps after the CLK rise at VDD/2.

## Parameters from block runs

The model bench (`tclsh benches/model/run.tcl`, bench `model` in signoff/nectime.toml) fits every parameter from block runs at the corner. The comparator, the done detector and the delay line are their extracted layouts, and the capture latches are a schematic.

| Parameter | Block run | How it is read |
|---|---|---|
| TAU, T_SAT, V_KNEE | comparator and detector (benches/model/comp.sp), with the line and its replica on CLK and the pins and the capture latches on DONE and the taps, as in the channel | CLK to DONE at 300 mV and 50 mV down to 1 mV, both polarities. The law is fitted as a hinge: a least-squares line in ln\|x\| below the knee and the mean above it, over every split of the magnitudes, together with the comparator's own trip point |
| T_D | line with its replica and the capture latches (benches/model/line.sp), with the comparator as its load on CLK | least-squares line through the 16 tap times |
| T_LAUNCH | same | the line's intercept less one T_D less the capture point (below) |
| T_TEND, T_DONEQ, T_CAPTURE | same | CLK to TEND, and DONE to the captured DONE and to Q1 |
| V_OS | the whole channel (benches/model/channel.sp) | the trip point in continuous operation, three successive-approximation steps over +-0.3 mV around the comparator run's own trip point (benches/model/search.inc) |

The line run times its taps in its fourth cycle, after three warm-up cycles in which the replica's input node settles. The capture point is the delay from DONE to the moment at which a tap must have risen to be captured. The line run drives DONE from a standard cell and moves it from cycle to cycle so that tap 8 rises a trial delay after it. Each tap captured or not bounds the capture point from one side, and four trials narrow it to 6 to 13 ps (capture_span_ps). The model compares its taps with the decision time directly, so its taps are the measured ones moved earlier by the capture point.

The channel's own sweep then runs in the same transient as the search: 50 mV down to 1 mV, 8 log-spaced magnitudes a polarity, from the trip point found, with the encoder in d_cosim. The model runs the same errors in Icarus (benches/model/sweep_tb.sv) with v_n = 0 and no tap error. Each reading is taken as a signed code, +MAG or -MAG by SIGN_O, so the zero bin and a decision that passed every tap are both 0. code_error is the largest |model code - channel code|. A lost VALID in either counts as 16, and so does a sweep in which the channel reads a non-zero code at fewer than half its errors, because such a sweep compares too little. reading_error compares SIGN_O and MAG apart, so there a sign apart counts as 16.

Every run of the bench is at reltol 1e-3 with trtol 1, because the channel's sweep at 1e-4 costs about 12 s a cycle. At tt the channel at 1e-3 read 4 of the 16 codes one higher than at 1e-4, and read +1 mV where 1e-4 gives the zero bin (doc/design-notes.md, "Model bench: reltol 1e-3 against 1e-4 in the channel"). The model's block runs are at the same setting, and the comparator run at 1e-3 gave decision times within 3 ps of 1e-4 (hand runs at tt).

## Results at the corners

All figures in this section come from `signoff sim signoff/nectime.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/model` on commit a044125, with the comparator, the done detector and the line extracted. The parameters are also model/parameters.txt.

| Corner | TAU (ps) | T_SAT (ps) | V_KNEE (mV) | T_D (ps) | T_LAUNCH (ps) | V_OS (mV) | T_TEND (ps) | T_DONEQ (ps) | Capture point (ps) | Capture span (ps) | code_error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 93.6 | 1049 | 260.4 | 54.00 | 870 | 0.0095 | 2146 | 260.1 | 272.6 | 6.1 | 1 |
| ss_hot | 152.5 | 1675 | 185.9 | 86.49 | 1325 | 0.0195 | 3387 | 434.4 | 449.0 | 12.6 | 0 |
| ss_cold | 144.0 | 1386 | 106.1 | 86.93 | 1189 | -0.0125 | 3158 | 435.6 | 357.8 | 11.3 | 1 |
| ff_cold | 64.0 | 728 | 300.0 | 36.02 | 614 | 0.0035 | 1460 | 167.7 | 179.2 | 6.0 | 1 |

Signed code of the channel and of the model at each error (channel / model):

| Error (mV) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| +50 | +12 / +11 | +11 / +11 | +14 / +14 | +11 / +11 |
| -50 | -11 / -11 | -11 / -11 | -13 / -14 | -11 / -11 |
| +28.593 | +10 / +10 | +10 / +10 | +13 / +13 | +10 / +10 |
| -28.593 | -10 / -10 | -10 / -10 | -13 / -13 | -9 / -10 |
| +16.351 | +9 / +9 | +9 / +9 | +12 / +12 | +9 / +9 |
| -16.351 | -9 / -9 | -9 / -9 | -12 / -12 | -9 / -9 |
| +9.351 | +8 / +8 | +8 / +8 | +11 / +11 | +8 / +8 |
| -9.351 | -8 / -8 | -8 / -8 | -11 / -11 | -8 / -8 |
| +5.347 | +7 / +7 | +7 / +7 | +10 / +10 | +7 / +7 |
| -5.347 | -7 / -7 | -7 / -7 | -10 / -10 | -7 / -7 |
| +3.058 | +6 / +6 | +6 / +6 | +9 / +9 | +6 / +6 |
| -3.058 | -6 / -6 | -6 / -6 | -9 / -9 | -6 / -6 |
| +1.749 | +6 / +5 | +5 / +5 | +8 / +8 | +5 / +5 |
| -1.749 | -5 / -5 | -5 / -5 | -8 / -8 | -5 / -5 |
| +1 | +5 / +5 | +4 / +4 | +7 / +8 | +4 / +4 |
| -1 | -5 / -5 | -4 / -4 | -7 / -8 | -4 / -4 |

CPU time of each part, from the same run (four corners at a time):

| Corner | Comparator run (s) | Line run (s) | Channel search and sweep (s) | Total (s) |
|---|---|---|---|---|
| tt | 75.6 | 38.1 | 79.4 | 193.1 |
| ss_hot | 68.9 | 44.9 | 69.2 | 183.0 |
| ss_cold | 73.5 | 43.3 | 93.3 | 210.1 |
| ff_cold | 71.6 | 45.2 | 82.8 | 199.5 |

- 58 of the 64 readings agree. Each of the six others is one code apart: +50 and +1.749 mV at tt, -50 mV and +-1 mV at ss_cold, and -28.593 mV at ff_cold.
- Before the comparator run held the line, and with the line's taps timed in its second cycle, the model read one code above the channel at most errors at every corner and two at ff_cold (doc/design-notes.md, "Model agreement at ff_cold after the capture latch change").

The channel takes 19 cycles (3 for the search, 16 for the sweep), the line run 8 (3 warm-up cycles, one that times the taps and 4 capture trials) and the comparator run 15. The comparator run now simulates the line too, so it costs about as much as the channel.

## The tail fault

tests/faults/tail_narrow.patch draws the comparator's stage-2 tail switch 1 um wide in place of 6 um, so the switch and not the latch PMOS limits the climb. Its [[fault]] in signoff/nectime_comp.toml rebuilds the layout (`make layout`) and is caught by the row comp_t_sat there: CLK to the detector's DONE at 300 mV on the comparator bench, at most 1.5 ns at ss_hot and ss_cold. Without the fault comp_t_sat reads 1.483 ns at ss_hot, and with it 1.825 ns (clean-clone CI run of commit ce292db, whose sign-off planted the fault, rebuilt the layout and saw the row fail).

The model bench at tt and ss_hot on a copy of commit ce292db with the patch and its layout rebuilt (`signoff sim signoff/nectime.toml model --corner tt,ss_hot`) fitted TAU 108.6 and 188.2 ps (85.2 and 145.6 ps without) and T_SAT 1268 and 2048 ps (1042 and 1662 ps). code_error read 1 at both corners, so the model with the fault's parameters still follows the faulted channel; the row that catches the fault is comp_t_sat.

The earlier fault, tests/faults/tail_half.patch, halved the current-source tail that the switch replaced.

## Code transfer

`make transfer` sweeps -60 to +60 mV in 0.1 mV steps at each corner on the model, with the parameters of model/parameters.txt. Each corner takes 30 offset samples (the first at zero, the others drawn with a fixed seed) and, every cycle, a noise sample of 0.37 mV rms, the figure of the noise bench at tt. The offset sigmas are 1.40, 1.52 and 1.19 mV at tt, ss_hot and ss_cold, those of the offset row in the clean-clone CI run of commit 61a1290. The offset row has no ff_cold corner, so ff_cold takes the largest, 1.52 mV. T_D_SIGMA is 0, so the line's tap mismatch (4.25 ps rms a tap delay at tt, 10 samples of dline_line, in the datasheet's error budget) is not in these sweeps. The sweep writes build/transfer/ and doc/transfer.png (doc/transfer.gp).

Results (model, parameters of commit 4690181, 36,030 cycles a corner):

| Corner | Code edges | Mean edge width (mV) | Widest edge (mV) | Falls of 2 codes or more | Wrong signs at 5 mV or more | VALID low |
|---|---|---|---|---|---|---|
| tt | 21 | 0.55 | 1.40 | 3 | 0 | 0 |
| ss_hot | 27 | 0.50 | 1.30 | 42 | 0 | 0 |
| ss_cold | 26 | 0.43 | 1.10 | 30 | 0 | 0 |
| ff_cold | 13 | 0.51 | 1.10 | 0 | 2 | 0 |

- The edge widths are taken on the sample without offset. An edge's width is how far the two neighbouring codes' readings overlap under noise.
- A fall counts only where both inputs lie 1.11 mV (three noise sigmas) or more from the sample's trip point. The falls at ss_hot and ss_cold come where the first codes rise steeply, several codes a millivolt, so noise of a few tenths of a millivolt moves the reading by two codes.
- The two wrong signs at ff_cold are errors of +5.07 and +5.00 mV with noise samples of -0.93 and -0.69 mV. They read the zero bin, as the model does for every positive error below about 4.4 mV there (the launch-tracking miss above).

![Model code transfer at the four corners](transfer.png)
