# CPU time

Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The
figures come from the run folders of the whole `signoff run signoff/nectime.toml` inside
`bash .ci/run` in a fresh clone of commit 98dffb7 with an empty HOME, on this machine (8 cores),
to the second. The comparator, done detector and delay line are their extracted netlists. Rows with
samples give the slowest sample and the sum. The model bench is one command that runs three
ngspice decks and Icarus one after another, so its wall time is its CPU time too. The flow runs
OpenROAD on two threads, so its CPU time can be up to twice its wall time (98 CPU-seconds for
80 s of wall time when it was built).

| Bench | Corner | Runs | Slowest run (s) | Sum (s) |
|---|---|---|---|---|
| enc_cosim | tt | 1 | 0 | 0 |
| flow | tt | 1 | 76 | 76 |
| latency | ss_cold | 1 | 32 | 32 |
| latency | ss_hot | 1 | 32 | 32 |
| logic | tt | 1 | 0 | 0 |
| model | ff_cold | 1 | 177 | 177 |
| model | ss_cold | 1 | 187 | 187 |
| model | ss_hot | 1 | 159 | 159 |
| model | tt | 1 | 161 | 161 |
| noise | tt | 1 | 16 | 16 |
| offset | ss_cold | 30 | 10 | 241 |
| offset | ss_hot | 30 | 9 | 225 |
| offset | tt | 30 | 11 | 253 |
| power | tt | 1 | 106 | 106 |
| ramp | ff_cold | 1 | 178 | 178 |
| ramp | ss_cold | 1 | 210 | 210 |
| ramp | ss_hot | 1 | 170 | 170 |
| ramp | tt | 1 | 186 | 186 |
| sign | ff_cold | 1 | 534 | 534 |
| sign | ss_cold | 1 | 586 | 586 |
| sign | ss_hot | 1 | 509 | 509 |
| sign | tt | 1 | 544 | 544 |
| sweep | ff_cold | 1 | 563 | 563 |
| sweep | ss_cold | 1 | 609 | 609 |
| sweep | ss_hot | 1 | 540 | 540 |
| sweep | tt | 1 | 557 | 557 |

The whole CI run (.ci/run) took 22 min 7 s of wall time on this machine and 127 CPU-minutes
(7,550 s user and 48 s system time of all its processes, from `/usr/bin/time -v`), within the
150 CPU-minutes that a 2-core CI machine can give in its 120 minutes. The channel benches above add
up to 90 CPU-minutes, the model bench to 11, the 90 offset samples to 12 and the flow to about 2.
The rest is the layout builds, the configurations of the drawn blocks (DRC, LVS, extraction and
their rows), the planted faults (the iref_open ramp at tt, the tail_half comparator rows, the
short_ties layout, the tap_count_short logic bench), the offset case and the Tcl tests. The block
benches that no row uses (comp_tau, dline_td, flop_tau and track in signoff/nectime.toml) are not
run by CI. The slowest single run was the sweep at ss_cold (609 s), within the 15-minute budget.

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
