# CPU time

Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The
figures come from the run folders of the whole `signoff run signoff/nectime.toml` inside
`bash .ci/run` in a fresh clone of commit 28a6eaf with an empty HOME, on this machine (8 cores),
to the second. Rows with samples give the slowest sample and the sum.

| Bench | Corner | Runs | Slowest run (s) | Sum (s) |
|---|---|---|---|---|
| enc_cosim | tt | 1 | 1 | 1 |
| latency | ss_cold | 1 | 29 | 29 |
| latency | ss_hot | 1 | 25 | 25 |
| noise | tt | 1 | 22 | 22 |
| offset | ss_cold | 30 | 12 | 261 |
| offset | ss_hot | 30 | 10 | 224 |
| offset | tt | 30 | 14 | 299 |
| power | tt | 1 | 204 | 204 |
| ramp | ff_cold | 1 | 349 | 349 |
| ramp | ss_cold | 1 | 350 | 350 |
| ramp | ss_hot | 1 | 303 | 303 |
| ramp | tt | 1 | 297 | 297 |
| sign | ff_cold | 1 | 502 | 502 |
| sign | ss_cold | 1 | 551 | 551 |
| sign | ss_hot | 1 | 437 | 437 |
| sign | tt | 1 | 471 | 471 |
| sweep | ff_cold | 1 | 528 | 528 |
| sweep | ss_cold | 1 | 625 | 625 |
| sweep | ss_hot | 1 | 498 | 498 |
| sweep | tt | 1 | 531 | 531 |

The whole CI run (.ci/run) took 22 min 22 s of wall time on this machine and 119 CPU-minutes
(7,111 s user and 28 s system time of all its processes, from `/usr/bin/time -v`), within the
150 CPU-minutes that a 2-core CI machine can give in its 120 minutes. The channel benches above add
up to 96 CPU-minutes and the 90 offset samples to 13. The rest is the configurations of the drawn
blocks (DRC, LVS, extraction and their rows), the planted faults (the iref_open ramp at tt, the
short_ties layout), the layout builds and the Tcl tests. The block benches that no row uses
(comp_tau, dline_td and track in signoff/nectime.toml) are not run by CI. The slowest single run
was the sweep at ss_cold (625 s), within the 15-minute budget.
