# Timing chain

The channel's half period is shared out from the CLK rise to the settled code. The comparator
decides, a replica of it launches the line, the line runs to TEND, and the encoder decodes the
frozen taps by the CLK fall. Every figure below is from the extracted comparator, done detector and
delay line with the capture latches as a schematic, and names its run. "CI run ce292db" is the
whole `signoff run` of every configuration inside `bash .ci/run` in a fresh clone of commit
ce292db, "CI run 4940eed" that of commit 4940eed, whose channel differs only in the latency
bench's reltol, and "CI run 7d31d8e" that of commit 7d31d8e, with the present capture latch. "Corners ce292db" is `make corners` (the track bench at the four corners) on the same
commit. "Corners d0cb85f" is `make corners` on commit d0cb85f, with the present capture latch.

## Chain at the four corners

| Segment | tt | ss_hot | ss_cold | ff_cold | Budget | Source |
|---|---|---|---|---|---|---|
| CLK to the detector's DONE at 300 mV, comparator bench (45 fF on DONE) | 0.940 ns | 1.483 ns | 1.200 ns | 0.655 ns | 1.1 ns (tt), 1.5 ns | comp_t_sat rows, CI run ce292db; ff_cold from `signoff run signoff/nectime_comp.toml` on commit 194b774 |
| The same with the line, the capture latches on DONE and the kit's clock driver | 1.05 ns | 1.67 ns | 1.39 ns | 0.73 ns | 1.1 ns (tt), 1.5 ns | model bench on commit a044125, T_SAT of the comparator record |
| The replica's lead, LAUNCH less the detector's DONE at 300 mV | -17.9 ps | -54.9 ps | -16.2 ps | -2.9 ps | equal within half a tap (17.6 ps) | corners d0cb85f |
| Tap delay t_d | 52.8 ps | 84.6 ps | 84.6 ps | 35.3 ps | | corners d0cb85f |
| N_1mV, tap delays from LAUNCH to the captured 1 mV decision | 14.22 | 14.70 | 12.78 | 14.03 | 9 to 14 | corners d0cb85f |
| DONE to the captured DONE | 260 ps | 434 ps | 436 ps | 168 ps | | model bench on commit a044125 |
| Tap 16 to TEND | 83 ps | 138 ps | 130 ps | 53 ps | at least the capture path | corners d0cb85f |
| CLK to TEND, latest cycle of the latency bench | | 3.458 ns | 3.216 ns | | 3.5 ns | clk_to_tend row, CI run 4940eed |
| CLK to TEND, track bench | 2.133 ns | 3.359 ns | 3.121 ns | 1.457 ns | | corners d0cb85f |
| Decode from Q, routed encoder | | 1.088 ns at the slow Liberty corner with the ss_cold ratio | | | | meas/decode_delay.txt, `sh flow/run.sh` on commit 0be0c62 |
| CLK to outputs settled, latches settled by TEND (1 mV and zero) | | 4.55 ns | 4.30 ns | | 4.7 ns | CLK to TEND, latest cycle, and the decode from Q |
| TEND to SIGN_O, MAG and VALID settled, routed encoder, Q and the captured DONE 0.33 ns after TEND | | 1.422 ns at the slow Liberty corner with the ss_cold ratio | | | 1.2 ns | tend_to_output row, `sh flow/run.sh` on commit 0be0c62 |
| DONE to Q at mid-rail, full strobe | | | 424 ps | | | capture cell alone, scratch copy of benches/capture_clear.sp, tree of commit f1f9d2b |
| CLK to outputs settled, errors near zero, each input's last move plus its routed decode | | 4.708 ns (4.994 ns at V_REF 0.5 V) | 5.005 ns | | 5 ns | latency_band rows, CI run 7d31d8e |

The comparator meets its budget on its own bench but not in the channel at ss_hot, where the 16
capture-latch enables and the wire load DONE more than the bench's 45 fF and the clock comes
through the kit's driver. The detector's last stages take 0.46 ns of t_sat at ss_hot, and they
are the next lever. From tap 1 to TEND the line takes 15 tap delays and the guard, 0.89 ns at tt
and 1.41 ns at ss_hot (corners d0cb85f). CLK to TEND holds 3.5 ns at ss_hot with 42 ps to spare,
and with the encoder's 1.09 ns the code settles 4.55 ns after the CLK rise there, within the 5 ns
of the output contract. That sum holds for a decision whose latches settle by TEND. A decision
in the last few hundred ps before TEND sets its latches after TEND, because the capture takes
424 ps from DONE to Q at ss_cold and TEND comes only 129 ps after tap 16. The band bench times
those cycles from the latches' own last moves (doc/design-notes.md, "Ready time over the zero
band"), and the flow's figures time Q and the captured DONE 0.33 ns after TEND, the latest
captured DONE of the band runs, so flow_setup reads -0.206 ns and tend_to_output 1.422 ns.

## Where the time went before

The previous comparator climbed on a 40 uA current-source tail. In the review's deck of the
channel (extracted core, CI of commit 38438d7) its DONE at 300 mV came 2.15 ns after CLK at tt
and 2.98 ns at ss_hot, TEND 3.15 and 4.74 ns. doc/design-notes.md ("Where t_sat went: the latch's
climb" and "Switched stage-2 tail") has the chain of both comparators node by node and the levers
that were tried.

The lead, N_1mV at ss_hot, the guard and t_sat with the channel's load are not yet within their
budgets, and stand in signoff/pending.
