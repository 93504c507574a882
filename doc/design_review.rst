Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases
through it. A second reading of the plan later raised two more cases (V1 and
V2). Each row gives the failing case, its severity, the fix taken or the reason
for none, and the test or run that covers it. Where a run is still to come, the
row says what it waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The latch time constant and a tap delay set by a fixed current drift
       apart over corners. At a ratio of 2 at ff_cold the 1 to 50 mV span takes
       about 8 taps, and the same sizing takes 18 at ss_hot, so 1 and 2 mV
       decide after the strobe.
     - high
     - The stage-2 tail is a PMOS current source biased from VBL, its own
       decoupled branch of the line's mirror, so tau and t_d both scale with
       IREF. The ratio tau/t_d must stay within 1.8 to 3.5.
     - Corner table in doc/corners.md (tau, t_d, ratio, taps of 1 and 50 mV):
       the ratio spans 1.85 to 2.09. The sweep rows at every corner.
   * - R2
     - A fixed launch delay cannot follow t_0, which scales with tau and with
       the input common mode. At ss_hot, 1 mV and even 5 mV decide after the
       strobe and read as the zero bin.
     - high
     - The line is launched by a clocked replica of stage 1 with both inputs
       at V_REF, so t_0 cancels to first order.
     - sign and sweep rows at every corner, and the taps of 1 and 50 mV in
       doc/corners.md. The replica was extended to one half of stage 2,
       because stage 2's common-mode rise is most of t_0. It holds at tt and
       ss_hot. At ss_cold 50 mV passes no tap and at ff_cold 1 mV lands at
       tap 14, so the case is still open there.
   * - R3
     - The strobe one tap after tap 16 leaves no time for Q16 through its latch
       and a flip-flop's setup (0.11 ns typical, 0.19 ns slow). Verilator has
       no setup time, so no simulation shows the race.
     - high
     - TEND is a guard tap at least 0.3 ns after tap 16 at ss_cold.
     - Q16-to-TEND margin per corner in doc/corners.md. The routed encoder
       (flow rows, `make flow`) showed that the tap count in front of the
       register missed set-up by 2.27 ns at slow, so the encoder now
       registers Q, DONE and SIGN at TEND and counts after the register;
       flow_setup, flow_hold and flow_violations are met.
   * - R4
     - VALID taken as DONE or Q16 at TEND is always 1, and a stuck line freezes
       the old word with VALID high.
     - high
     - VALID rises when the cycle's code loads at TEND and falls at the next
       CLK rise, so a cycle without TEND leaves it low.
     - Planted fault tests/faults/iref_open.patch, caught by
       function_tt. The ramp counts cycles with VALID low.
   * - R5
     - With constant latency, "last output change after CLK" times the line
       and passes a wrong sign (ss_hot, +1 mV clipped to SIGN_O 0 reads
       about 2 ns).
     - high
     - The latency bench alternates +1, 0 and -1 mV and times when SIGN_O, MAG
       and VALID reach their expected values. A cycle that never gets there
       leaves the figure unprinted, so the row fails.
     - tests/meas/channel.test, cases latency-3 and latency-4.
   * - R6
     - A trip point searched on SIGN_O is biased, because no decision also
       reads SIGN_O 0. The sweep then starts about 2 mV off at ss_hot.
     - medium
     - The offset and sweep searches read the comparator's own outputs
       (OUTP and OUTN), and the record is replayed and checked by
       meas/search.tcl.
     - tests/meas/search.test (a 3 mV trip returned within 0.1 mV, a search
       that moves the wrong way, an undecided step, a repeated check that
       differs) and the test case with a 3 mV source in series with INP.
   * - R7
     - The offset budget counted only the pair's threshold. At L = 0.13 um,
       length variation adds 2.2 mV and small stage-2 devices add 3.9 mV, for
       about 4.6 mV at ss_cold.
     - high
     - Input pair of 10 unit devices a side (22 um^2, L = 0.5 um) in
       common-centroid order. Stage-2 devices are at least 0.5 um^2.
     - offset_sigma row at tt, ss_hot and ss_cold, 30 samples each. The
       first run gave a sigma of 12 to 18 mV, so the case is still open:
       the stage-2 offset reaches the input through too little stage-1
       gain.
   * - R8
     - Crowbar current of a latch and detector held near mid-rail at zero
       error was missing from the power budget (about 40 uW more).
     - medium
     - The current-source tail and the current-limited detector inputs bound
       it. The power figure is the larger of a mixed input and an all-zero
       input.
     - power row (benches/power.sp): 196 uW at tt with all-zero input
       and 193 uW with the mixed input, so the crowbar term is bounded, but
       the row is open.
   * - R9
     - A fixed delay taken from the comparator alone misses t_done - t_launch,
       about 6 codes at tt.
     - high
     - t_fix = t_0 + t_done - t_launch, with tau and t_fix fitted from block
       runs at the corner. The model is compared with v_n = 0 and no tap
       mismatch.
     - model_agreement row (model bench, benches/model/): the model takes
       its launch, tap times and capture point from the line's own run and
       its decision law from the comparator's, and agrees with the channel's
       own sweep within one code at every corner (doc/model.md).
   * - R10
     - The CI time was not budgeted: about 1,400 channel cycles and 90 offset
       runs would take 30 to 90 minutes on 8 cores.
     - medium
     - Benches are sized (ramp 63, sweep 32 plus the search, latency 6,
       power 20, sign 100 cycles). Every run must stay within 15 minutes.
     - doc/cpu-time.md: every run within 15 minutes, CI 58 minutes against
       the aim of 30, mostly the offset row.
   * - V1
     - Two parity flops with VALID = equal invert for good when reset is
       released after a CLK rise but before TEND, or when one TEND is
       missing. VALID then flags stale codes.
     - high
     - VALID = loaded xor cleared, with loaded clocked by TEND and loaded
       with the complement of cleared, and cleared clocked by CLK and loaded
       with loaded. No sequence leaves them inverted.
     - benches/enc_cosim.sp (reset released between CLK and TEND, a missing
       TEND). Every channel bench releases reset between the first CLK rise
       and its TEND.
   * - V2
     - The launch replica loads V_REF and not V_FB, so kickback through the
       1 kOhm sources gives a systematic offset. A sign bench with random
       errors above 5 mV need not contain an exact 5 mV cycle.
     - high
     - The replica's gates see V_REF through a kit resistor with a MIM
       capacitor to ground, so its kick stays off the pin. Half of the sign
       cycles are exactly +5 or -5 mV, each after a larger error of the
       opposite sign.
     - sign row at every corner (benches/stimulus/sign.inc).

Second review
-------------

The first transistor channel was read again with its results, and the revised
plan with it. These rows carry the findings of that reading (S1 to S8) and of
the revised plan (P1 to P5). Figures below come from the clean-clone run of
``bash .ci/run`` on commit 61a1290, in which the channel simulates the extracted
comparator, done detector and delay line, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The launch replica's gates sat on V_REF alone, so its kick shifted
       the channel's trip by about 2 mV in continuous operation: +1.5 mV
       read negative and the negative side read up to two codes more.
     - high
     - The replica's gates sit on a node fed from both pins through two
       equal 62 kOhm rppd resistors, so its kick reaches the pins as common
       mode.
     - Own rows trip_mean (trip found in the sweep's own transient within
       0.3 mV of zero, at every corner) and overdrive_recovery (+1 mV right
       after -50 mV and -1 mV right after +50 mV, at every corner). On the
       extracted core the trip lies within 0.21 mV of zero at every corner,
       after the comparator's output tracks were reordered. The recovery case
       reads right at ss_hot and ss_cold, but +1 mV reads the zero bin at tt
       and +-1 mV at ff_cold, which is the launch-tracking miss of S3, so
       overdrive_recovery stays in signoff/pending.
   * - S2
     - Offset sigma of 11 to 25 mV: stage 2's mismatch reached the input
       through a handover gain below 1.
     - high
     - A weak stage-1 tail at L = 0.35 um, latch and reset devices off
       minimum length and larger, no MIM load. The breakdown by device group
       before and after is in doc/design-notes.md.
     - offset_sigma, 30 samples at each of tt, ss_hot and ss_cold on the
       extracted comparator: 1.19 to 1.52 mV, worst at ss_hot (limit 2.5 mV;
       the 1.5 mV stretch aim is missed at ss_hot only).
   * - S3
     - The launch missed at ss_cold (every error of 5 mV and more read MAG
       15) and at ff_cold (1 mV at tap 14).
     - high
     - A saturated replica of the whole comparator with its own detector
       copy, imbalanced by sizes, starts the line.
     - Track bench and doc/corners.md, every drawn block extracted. With the
       tap delay that the latency at ss_hot allows, N_1mV is 15.5 at tt, 12.8
       at ss_hot and 11.8 at ss_cold, and at tt and ff_cold the smallest
       errors decide after the deadline before TEND. The tap slows like a
       logic gate while the drawn latch does not. Three recorded attempts
       (doc/design-notes.md) found no tap that tracks and meets the latency,
       so code_monotonic and overdrive_recovery stay in signoff/pending.
   * - S4
     - CI took about 400 CPU-minutes, past what a 2-core CI machine can do
       in 120 minutes.
     - high
     - The offset search runs inside one transient on a comparator fixture
       (about 8 CPU-s a sample), the sweep's search inside the sweep's own
       transient, the ramp is 33 cycles, sign and latency run at reltol
       1e-3 where signs and codes matched, and the block benches that no row
       uses are not run.
     - doc/cpu-time.md from the clean-clone CI run.
   * - S5
     - Power of 196 uW against 150 uW; the capture latches followed their
       taps at all-zero input.
     - medium
     - Capture latches cleared by DONE and set only in a short pulse from the
       rise of DONE that TEND blocks; smaller taps.
     - power row: 160.7 uW at tt on the schematic and 232.2 uW on the
       extracted core, listed in signoff/pending as out of reach after three
       recorded attempts, with the split by block in doc/design-notes.md.
   * - S6
     - Noise estimate of 1.69 mV against 1 mV from a 140 ps integration.
     - medium
     - The slower handover of S2 (T_int now about 370 ps).
     - noise row: 0.37 mV rms at tt on the extracted comparator (0.49 mV on
       its schematic); contributions by device in doc/design-notes.md.
   * - S7
     - A review row named a fault patch that did not exist, and README
       figures came from an earlier commit.
     - low
     - R4 names tests/faults/iref_open.patch; every figure in README.md and
       doc/ names its run.
     - Reading of README.md and doc/.
   * - S8
     - Runs that died with 'timestep too small' and operating points that
       converged only through ngspice's transient fallback.
     - high
     - Reset-state nodesets in benches/channel.inc and the line's nets in
       benches/channel_reset.inc; the comparator fixture starts with CLK low.
     - The channel operating point converges directly in 42 to 57
       iterations; the CI run had no note of a transient fallback and all 90
       offset samples gave a value (a search step left regenerating at the
       read now counts by its side, see doc/design-notes.md).
   * - P1
     - A regenerating replica with a 90 mV imbalance decides at handover, so
       50 mV reads MAG 15.
     - high
     - The replica is a saturated reference and the invariant is N_1mV
       between 9 and 14.
     - Track bench and doc/corners.md (see S3).
   * - P2
     - Power cannot close with latches that follow their taps (23 uW floor).
     - high
     - Strobed capture latches (S5).
     - power row; the capture latches draw 1.7 uW at all-zero input.
   * - P3
     - The landing taps left out the dummy tap.
     - medium
     - n = (tau / t_d) ln(V_knee / dV) - 1, so the rule is N_1mV between 9
       and 14.
     - meas/track.tcl and its tests.
   * - P4
     - A zero-input cycle whose trip is 20 uV off decides and reads SIGN_O 1,
       MAG 0, which a bench that expects the zero bin fails.
     - medium
     - The latency measurement judges a zero-input cycle by MAG 0 and VALID
       high within 5 ns, with either sign.
     - tests/meas/channel.test (a zero-input case of each sign, and a
       nonzero MAG at zero input that must fail); latency row 4.63 and
       4.86 ns at ss_cold and ss_hot on the extracted core. A zero input that
       decided just before TEND once read MAG 15 there, so the encoder now
       takes its DONE from a seventeenth capture latch (doc/design-notes.md).
   * - P5
     - A one-row ABBA pair cannot give mirrored DIP and DIN wiring.
     - low
     - Two rows, ABBAABBAAB over BAABBAABBA, the upper row drawn as the
       mirror image of the lower (layout/nectime_comp.tcl).
     - LVS of the drawn comparator (signoff/nectime_comp.toml); DIP and DIN
       carry 16.5 and 16.3 fF of extracted wiring.

Third review
------------

The drawn core, the model, the logic and the flow were read and run again, and
the plan was revised a third time (T1 to T10 for the review, Q1 to Q5 for the
reading of the revised plan). The rows below are the findings worked on so far,
with what shows each; what is still open stands in signoff/pending. T4, T8, T9
and Q3 wait on the power and V_REF work. Figures name their runs ("CI run
ce292db" is the clean-clone CI run of that commit, "corners ce292db" is
``make corners`` on it).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The latency row passed on an encoder with no gate delay. With the
       routed encoder's 3.6 ns after TEND, the code settled about 8.3 ns
       after CLK at ss_hot.
     - high
     - Output contract: everything settled at the CLK fall, 5 ns after the
       rise. The encoder decodes straight from the capture latches, TEND
       clocks only VALID, and the flow's constraints carry the contract.
       An own row holds CLK to TEND at the slow corners to 3.5 ns.
     - flow_setup and tend_to_output, open: with Q and the captured DONE
       timed 0.33 ns after TEND they read -0.206 ns and 1.422 ns against
       1.2 ns (``sh flow/run.sh`` on commit 0be0c62). clk_to_tend, missed at 4.82 ns at ss_hot before the
       switched tail, reads 3.458 ns at ss_hot and 3.216 ns at ss_cold
       (latency bench, commit 33e4750 with reltol 1e-4).
   * - T7
     - VALID rose at TEND while MAG was still settling, so a consumer that
       trusted VALID read the old code.
     - medium
     - A consumer samples at the CLK fall, when SIGN_O, MAG and VALID are
       all settled, and the flow times VALID against the same fall as the
       code.
     - flow_setup: every output, VALID included, is due 0.2 ns before the
       CLK fall at the slow and fast corners.
   * - T10
     - A reset held low from time zero and released before any edge left
       VALID unknown in RTL simulation.
     - low
     - The reset reaches the flops through ``always_comb``, which runs once
       at time zero after the flops wait on it.
     - logic_reset: 0 unknown outputs in the three schedules, the early
       release among them (``make logic``, tree of commit f740e72).
   * - Q4
     - 1.2 ns from TEND cannot hold with a register at TEND and a decode
       after it (about 1.6 ns at slow with the derate).
     - high
     - SIGN_O and MAG decoded straight from the capture latches: a
       3-input majority vote, the thermometer read bit by bit, a gate with
       the captured DONE. Inputs buffered, outputs not.
     - decode_table: the decode from Q is 1.076 ns at the slow Liberty
       corner and 1.088 ns with the ss_cold ratio; logic_bench covers every level, clean and
       with each single flipped bit, both signs and the zero bin (0 of
       6,666 checks failed).
   * - Q5
     - A strobe cut by TEND could load a middle code, and ss_cold was never
       timed.
     - high
     - The captured DONE is a seventeenth latch whose tap is TENDB, so a cut
       strobe sets it last. ss_cold gets the ratio of the routed encoder's
       own cells simulated at ss_cold and ss_hot. The datasheet gives the
       MTBF of a decision on the deadline for a consumer at the CLK fall
       and one a cycle later.
     - capture_deadline: 0 middle codes at tt and ss_hot (commit 6bc2571).
       ss_cold still reads 2 and stands in signoff/pending. The ss_cold
       ratio is 1.0112 (benches/cell_ratio.tcl). The MTBF table in
       doc/datasheet.md.
   * - T2
     - The comparator's dead time ate the half period: DONE at 300 mV came
       2.15 ns (tt) and 2.98 ns (ss_hot) after CLK, most of it the latch
       outputs climbing on a 40 uA current-source tail.
     - high
     - The stage-2 tail is a 6 um switch to VDD, so the latch PMOS charge
       the outputs at several times the regeneration current. Four levers
       were run side by side at the four corners with their power
       (doc/design-notes.md, "Switched stage-2 tail"); the diode reset and
       a larger current source did not reach the budget.
     - comp_t_sat 1.483 ns at ss_hot and 0.940 ns at tt on the comparator
       bench (CI run ce292db), caught fault tail_narrow at 1.825 ns. With
       the capture latches on DONE the model bench's T_SAT is 1.66 ns at
       ss_hot, so the budget is not met in the channel (t_sat_loaded in
       signoff/pending). Offset 1.38 to 1.75 mV, noise 0.37 mV, trip within
       0.0002 mV (same run).
   * - T3
     - The line was logic-like and did not track the latch; 1 mV decided
       after TEND at ff_cold and code_monotonic read 10 steps.
     - high
     - A replica of the switched-tail comparator launches the line, its
       detector copy ending in the launch inverters. An IREF-set tap was
       measured and tracks the new latch worse than a logic-like one
       (ratios in doc/design-notes.md, "Tap"), so the tap stays logic-like
       with smaller switches.
     - code_monotonic 0 steps and overdrive_recovery 0 cycles at all four
       corners (CI run ce292db); N_1mV from LAUNCH 12.78 to 14.70 (corners
       d0cb85f), over 14 at tt, ss_hot and ff_cold (dline_n1mv in
       signoff/pending).
   * - T5
     - No margin on the code count (6 at ff_cold).
     - medium
     - The tracking line of T3.
     - code_count 7 at ss_hot and ff_cold and 8 at tt and ss_cold (CI run
       ce292db); the 8 that the stretch row asks for is missed at two
       corners (code_count_eight in signoff/pending).
   * - T6
     - The drawn line was ten times the comparator and mostly empty.
     - medium
     - The line was redrawn for the new netlist; the area was not the aim
       of that drawing.
     - 122.6 um x 88.6 um, 10,704 um^2 by LVS (CI run ce292db); the way to
       4,000 um^2 is in signoff/pending (dline_area).
   * - Q1
     - A larger current-source tail with a larger load cannot shorten the
       climb.
     - high
     - Confirmed on the lever deck: 80 uA gave 1.66 ns at ss_hot on the
       schematic, the switch 1.33 ns. The offset table was redone for the
       switched tail, by device group.
     - The lever table and the offset breakdown in doc/design-notes.md.
   * - Q2
     - The launch did not cancel t_sat at every corner, and the landing
       rule was counted from t_sat.
     - high
     - N_1mV is counted from LAUNCH, and the track bench and the corner
       table give the replica's lead and N_1mV from LAUNCH.
     - Lead -13.8, -49.0, -11.0 and -0.1 ps (corners ce292db): a spread of
       48.9 ps against half a tap of 17.6 ps, not met (dline_lead in
       signoff/pending).
   * - L1
     - The latency figure was TEND, read through a decoder with no delay.
     - medium
     - Latency is given as TEND plus the routed decode, 4.55 ns.
     - README, datasheet Results and Timing; zero-band misses stated.
   * - L2
     - With mismatch, capture latches stayed set or clear at ss_cold; near TEND they settled late.
     - high
     - Keeper switched off by DONE and STROBE; full-swing strobe. Late settling open.
     - capture_clear, capture_set, keeper_on; latency_band, inputs_by_tend,
       flow_setup, tend_to_output (pending).
