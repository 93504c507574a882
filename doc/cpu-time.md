# CPU time

Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The
figures come from the run folders of the whole `signoff run signoff/nectime.toml` inside
`bash .ci/run` in a fresh clone of commit 4940eed with an empty HOME, on this machine (8 cores),
to the second, as `tclsh doc/cpu_time.tcl` prints them there. The comparator, done detector and
delay line are their extracted netlists. Rows with samples give the slowest sample and the sum.
The model bench is one command that runs three ngspice decks and Icarus one after another, so its
wall time is its CPU time too. The flow runs OpenROAD on two threads, so its CPU time can be up to
twice its wall time.

| Bench | Corner | Runs | Slowest run (s) | Sum (s) |
|---|---|---|---|---|
| capture_deadline | ss_hot | 1 | 54 | 54 |
| capture_deadline | tt | 1 | 65 | 65 |
| enc_cosim | tt | 1 | 1 | 1 |
| flow | tt | 1 | 57 | 57 |
| latency | ss_cold | 1 | 47 | 47 |
| latency | ss_hot | 1 | 38 | 38 |
| logic | tt | 1 | 0 | 0 |
| model | ff_cold | 1 | 101 | 101 |
| model | ss_cold | 1 | 109 | 109 |
| model | ss_hot | 1 | 92 | 92 |
| model | tt | 1 | 99 | 99 |
| noise | tt | 1 | 10 | 10 |
| offset | ss_cold | 30 | 10 | 218 |
| offset | ss_hot | 30 | 7 | 179 |
| offset | tt | 30 | 8 | 204 |
| power | tt | 1 | 67 | 67 |
| ramp | ff_cold | 1 | 114 | 114 |
| ramp | ss_cold | 1 | 125 | 125 |
| ramp | ss_hot | 1 | 106 | 106 |
| ramp | tt | 1 | 111 | 111 |
| sign | ff_cold | 1 | 339 | 339 |
| sign | ss_cold | 1 | 363 | 363 |
| sign | ss_hot | 1 | 310 | 310 |
| sign | tt | 1 | 328 | 328 |
| sweep | ff_cold | 1 | 320 | 320 |
| sweep | ss_cold | 1 | 355 | 355 |
| sweep | ss_hot | 1 | 303 | 303 |
| sweep | tt | 1 | 315 | 315 |

The whole CI run (.ci/run) took 14 min 43 s of wall time on this machine and 82 CPU-minutes
(4,906 s user and 32 s system time of all its processes, from `/usr/bin/time -v`), within the
150 CPU-minutes that a 2-core CI machine can give in its 120 minutes. The channel benches above add
up to about 54 CPU-minutes, the model bench to 7, the 90 offset samples to 10, the capture
deadline bench to 2 and the flow to about 1. The rest is the layout builds, the configurations of
the drawn blocks (DRC, LVS, extraction and their rows), the planted faults (the iref_open ramp at
tt, the tail_narrow comparator rows, the short_ties layout, the vote_term_dropped logic bench), the
offset case and the Tcl tests. The block benches that no row uses (comp_tau, dline_td, flop_tau,
capture_tau and track in signoff/nectime.toml) are not run by CI. The slowest single run was the
sign bench at ss_cold (363 s), within the 15-minute budget. The clean-clone run of commit ce292db
took 16 min 19 s and 86 CPU-minutes, with the latency bench at reltol 1e-3, and that of commit
713f62e 21 min 58 s and 123 CPU-minutes, with the slower current-source comparator and the longer
line.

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

## Clean-clone run of commit 5e4b474

The run of commit 5e4b474, with the band bench (three runs), the capture_clear rows (60 samples)
and the keeper_on fault added, passed in 45 min 59 s of wall time and took 226 CPU-minutes
(13,570 s user and 75 s system time, `/usr/bin/time -v`), over the 150 CPU-minutes. Its band runs
took 949, 761 and 775 s, the 60 capture_clear samples 455 s and the capture deadline bench 339 s.
The benches that did not change ran 1.9 to 2.3 times as long as in the run of commit 4940eed above
(sign at ss_cold 764 s against 363 s, sweep at tt 720 s against 315 s, noise 22 s against 10 s),
so this machine ran at about half the speed of that day. Scaled by that ratio the run is some 110
CPU-minutes, but that was not measured, and the CPU time stands in signoff/pending (ci_cpu_time)
until a clean-clone run measures it within 150 CPU-minutes.

## Clean-clone run of commit e1d0418

The run of commit e1d0418 passed in 30 min 02 s of wall time and took 150.75 CPU-minutes (8,996 s
user and 49 s system time, `/usr/bin/time -v`), 0.75 minutes over the 150. The model bench's
comparator run now simulates the line and the capture latches as well (doc/model.md), so the model
bench took 161 to 180 s a corner. By `tclsh doc/cpu_time.tcl` in that clone the channel's benches
came to 8,057 s: the band bench 1,822 s (three runs), sign 1,739 s, sweep 1,668 s, offset 707 s
(90 samples), model 696 s, ramp 565 s, capture_clear 359 s (60 samples), capture_deadline 240 s,
power 81 s, latency 108 s, the flow 60 s and noise 11 s. The rest is the layout builds, the drawn
blocks' configurations, the planted faults (the keeper_on fault reruns the 60 capture_clear
samples) and the Tcl tests. Benches that did not change ran 1.1 to 1.3 times as long as in the run
of commit 4940eed (sign at ss_cold 459 s against 363 s, sweep at tt 416 s against 315 s), so on
that day's speed this run would be some 120 CPU-minutes, which was not measured. The CPU time stands
in signoff/pending (ci_cpu_time).

The next clean-clone run, of commit 0f83be2 (documents and the pending file changed, the same
figures in every row), took 167.25 CPU-minutes (9,978 s user and 57 s system time) in 32 min 44 s
on the same machine later the same morning. Its channel benches came to 8,969 s (band 1,992 s, sign
1,907 s, sweep 1,861 s), and sign at ss_cold took 496 s against 459 s. The same tree thus varies by
some 10 % from run to run here, and both runs are over the 150 CPU-minutes.
