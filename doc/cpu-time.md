# CPU time

Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The
figures come from the run folders of the whole `signoff run signoff/nectime.toml` inside
`bash .ci/run` in a fresh clone of commit 713f62e with an empty HOME, on this machine (8 cores),
to the second. The comparator, done detector and delay line are their extracted netlists. Rows with
samples give the slowest sample and the sum. The model bench is one command that runs three
ngspice decks and Icarus one after another, so its wall time is its CPU time too. The flow runs
OpenROAD on two threads, so its CPU time can be up to twice its wall time (98 CPU-seconds for
80 s of wall time when it was built).

| Bench | Corner | Runs | Slowest run (s) | Sum (s) |
|---|---|---|---|---|
| capture_deadline | ss_hot | 1 | 58 | 58 |
| capture_deadline | tt | 1 | 76 | 76 |
| enc_cosim | tt | 1 | 0 | 0 |
| flow | tt | 1 | 65 | 65 |
| latency | ss_cold | 1 | 33 | 33 |
| latency | ss_hot | 1 | 28 | 28 |
| logic | tt | 1 | 0 | 0 |
| model | ff_cold | 1 | 147 | 147 |
| model | ss_cold | 1 | 158 | 158 |
| model | ss_hot | 1 | 140 | 140 |
| model | tt | 1 | 150 | 150 |
| noise | tt | 1 | 16 | 16 |
| offset | ss_cold | 30 | 12 | 238 |
| offset | ss_hot | 30 | 9 | 209 |
| offset | tt | 30 | 12 | 228 |
| power | tt | 1 | 103 | 103 |
| ramp | ff_cold | 1 | 166 | 166 |
| ramp | ss_cold | 1 | 174 | 174 |
| ramp | ss_hot | 1 | 153 | 153 |
| ramp | tt | 1 | 164 | 164 |
| sign | ff_cold | 1 | 493 | 493 |
| sign | ss_cold | 1 | 552 | 552 |
| sign | ss_hot | 1 | 464 | 464 |
| sign | tt | 1 | 519 | 519 |
| sweep | ff_cold | 1 | 558 | 558 |
| sweep | ss_cold | 1 | 572 | 572 |
| sweep | ss_hot | 1 | 509 | 509 |
| sweep | tt | 1 | 528 | 528 |

The whole CI run (.ci/run) took 21 min 58 s of wall time on this machine and 123 CPU-minutes
(7,348 s user and 44 s system time of all its processes, from `/usr/bin/time -v`), within the
150 CPU-minutes that a 2-core CI machine can give in its 120 minutes. The channel benches above add
up to about 85 CPU-minutes, the model bench to 10, the 90 offset samples to 11, the capture
deadline bench to 2 and the flow to about 2 (its run also times the kit cells at ss_cold and
ss_hot, 7 s). The rest is the layout builds, the configurations of the drawn blocks (DRC, LVS,
extraction and their rows), the planted faults (the iref_open ramp at tt, the tail_half comparator
rows, the short_ties layout, the vote_term_dropped logic bench), the offset case and the Tcl tests.
The block benches that no row uses (comp_tau, dline_td, flop_tau, capture_tau and track in
signoff/nectime.toml) are not run by CI. The slowest single run was the sweep at ss_cold (572 s),
within the 15-minute budget. The clean-clone run of commit 98dffb7 took 22 min 7 s and 127
CPU-minutes on the same machine, before the encoder decoded from the capture latches.

The same machine is not always as fast. The clean-clone run of commit 8d10a04, a few commits
earlier, took 174 CPU-minutes with the ramp at reltol 1e-4 and the longer sweep and offset searches,
and its ramp at tt took 452 s, where the same ramp alone on the same tree took 410 s an hour later
and the ramp of commit 61a1290 took 342 s in that commit's own CI run. The ramp at reltol 1e-3
and the shorter searches (doc/design-notes.md, "CPU time with the model bench") took about 27
CPU-minutes off at that slower speed, so CI stays within 150 CPU-minutes there too, by a few
minutes.

A last clean-clone run of commit 977c9b1 (the model sweep shared between the model bench and the
transfer sweeps, and documents) passed in 19 min 50 s of wall time and 114 CPU-minutes (6,787 s
user and 48 s system time) with every row figure equal to that of commit 98dffb7.
