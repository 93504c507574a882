# CPU time

Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The
figures come from the run folders of one whole `signoff run signoff/nectime.toml` (inside `bash .ci/run` in a fresh clone of commit f0c4f5c) on this
machine (8 cores), to the second. Rows with samples give the slowest sample and the sum.

| Bench | Corner | Runs | Slowest run (s) | Sum (s) |
|---|---|---|---|---|
| enc_cosim | tt | 1 | 0 | 0 |
| latency | ss_cold | 1 | 49 | 49 |
| latency | ss_hot | 1 | 52 | 52 |
| noise | tt | 1 | 9 | 9 |
| offset | ss_cold | 30 | 144 | 3807 |
| offset | ss_hot | 30 | 258 | 5024 |
| offset | tt | 30 | 316 | 6948 |
| power | tt | 1 | 130 | 130 |
| ramp | ff_cold | 1 | 414 | 414 |
| ramp | ss_cold | 1 | 509 | 509 |
| ramp | ss_hot | 1 | 396 | 396 |
| ramp | tt | 1 | 422 | 422 |
| sign | ff_cold | 1 | 687 | 687 |
| sign | ss_cold | 1 | 819 | 819 |
| sign | ss_hot | 1 | 658 | 658 |
| sign | tt | 1 | 699 | 699 |
| sweep | ff_cold | 1 | 428 | 428 |
| sweep | ss_cold | 1 | 446 | 446 |
| sweep | ss_hot | 1 | 414 | 414 |
| sweep | tt | 1 | 456 | 456 |

That CI run took 58 minutes of wall time on 8 cores (370 CPU minutes), against the aim of 30 minutes. The spec check took 50 minutes, and the faults check 2.4 minutes. Every run stayed within the 15-minute budget: the slowest single run was the sign bench at ss_cold (819 s). The offset row is 90 runs and 263 CPU minutes, two thirds of the whole. Since that run the search covers +-150 mV in 15 steps instead of +-40 mV in 13, which adds about 15 % to each offset run.

We will bring the offset bench down before the corners are closed. Each search step now starts from a new operating point, and most of its time goes there, so running the search inside one transient would remove most of it.
