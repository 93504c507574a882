# Tracking across corners

These figures come from the schematic with estimated wire loads, one run of the track bench at each
corner on commit f0c4f5c's circuits:
`signoff sim signoff/nectime.toml track --corner CORNER --out build/h6_CORNER`.
`make corners` runs the same bench at the four corners at once and rewrites this file with
doc/corners.tcl.

tau is fitted from the decision times (CLK to DONE) over 1 to 50 mV of both polarities. t_d is the
mean tap delay from tap 1 to tap 16. The landing taps are the most taps passed at 50 mV and at 1 mV
by either polarity. The strobe margins are TEND after tap 16 (every cycle) and after Q16 (in a
zero-input cycle that had not decided by then).

| Corner | tau (ps) | t_d (ps) | tau/t_d | CLK to DONE at 50 mV (ps) | launch (ps) | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | Q16 to TEND (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 121 | 59.5 | 2.03 | 1627 | 1414 | 3 | 11 | 0.259 | 0.154 |
| ss_hot | 197 | 94.4 | 2.09 | 2045 | 1830 | 2 | 11 | 0.407 | every zero cycle decided |
| ss_cold | 188 | 96.6 | 1.95 | 1963 | 1891 | 0 | 10 | 0.422 | every zero cycle decided |
| ff_cold | 73.2 | 39.5 | 1.85 | 1437 | 1170 | 7 | 14 | 0.173 | 0.107 |

The ratio spans 1.85 to 2.09, inside its window of 1.8 to 3.5, with a spread of 0.24. The ratio
holds because tau and t_d move together with process and supply, not because t_d follows IREF (it
barely does; see doc/design-notes.md).

The landing taps do not hold at two corners:
- At ss_cold the line launches about 70 ps before the 50 mV decision, so 50 mV passes no tap and
  reads the top code (MAG 15) with every error of 5 mV and more.
- At ff_cold 50 mV lands at tap 7 and 1 mV at tap 14, past tap 13.

The launch replica starts the line later relative to tt at ss_cold (by about 1.33 to 1.45 times)
and earlier at ff_cold (0.78 to 0.83 times) than the comparator's decisions move (about 1.26 and
0.90 times). Resizing the replica moves all corners together, so a different timing reference is
needed. In zero-input cycles the comparator decides from the residue of the previous cycle, 2.0 to
2.7 ns after CLK, so the Q16 margin is seen only at tt and ff_cold. The TEND margin after tap 16 is
0.42 ns at ss_cold, above its 0.3 ns floor, but only 0.17 ns at ff_cold, where a flip-flop's setup
time is shorter.
