# CPU time

Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The
figures come from the run folders of the whole `signoff run signoff/nectime.toml` inside
`bash .ci/run` in a fresh clone of commit 61a1290 with an empty HOME, on this machine (8 cores),
to the second. The comparator, done detector and delay line are their extracted netlists. Rows with samples give the slowest sample and the sum.

| Bench | Corner | Runs | Slowest run (s) | Sum (s) |
|---|---|---|---|---|
| enc_cosim | tt | 1 | 1 | 1 |
| latency | ss_cold | 1 | 40 | 40 |
| latency | ss_hot | 1 | 35 | 35 |
| noise | tt | 1 | 16 | 16 |
| offset | ss_cold | 30 | 10 | 262 |
| offset | ss_hot | 30 | 9 | 231 |
| offset | tt | 30 | 17 | 327 |
| power | tt | 1 | 212 | 212 |
| ramp | ff_cold | 1 | 325 | 325 |
| ramp | ss_cold | 1 | 362 | 362 |
| ramp | ss_hot | 1 | 305 | 305 |
| ramp | tt | 1 | 342 | 342 |
| sign | ff_cold | 1 | 560 | 560 |
| sign | ss_cold | 1 | 622 | 622 |
| sign | ss_hot | 1 | 518 | 518 |
| sign | tt | 1 | 556 | 556 |
| sweep | ff_cold | 1 | 645 | 645 |
| sweep | ss_cold | 1 | 680 | 680 |
| sweep | ss_hot | 1 | 596 | 596 |
| sweep | tt | 1 | 644 | 644 |

The whole CI run (.ci/run) took 24 min 53 s of wall time on this machine and 133 CPU-minutes
(7,959 s user and 32 s system time of all its processes, from `/usr/bin/time -v`), within the
150 CPU-minutes that a 2-core CI machine can give in its 120 minutes. The channel benches above add
up to 108 CPU-minutes and the 90 offset samples to 14. The rest is the layout builds, the
configurations of the drawn blocks (DRC, LVS, extraction and their rows), the planted faults (the
iref_open ramp at tt, the short_ties layout), the offset case and the Tcl tests. The block benches
that no row uses (comp_tau, dline_td and track in signoff/nectime.toml) are not run by CI. The
slowest single run was the sweep at ss_cold (680 s), within the 15-minute budget. The extracted
netlists cost about 10 % more than the schematics did (119 CPU-minutes in the run of commit 28a6eaf).
