# Tracking across corners

Schematic with estimated wire loads, from `signoff sim signoff/nectime.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit 2f4256c.

The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the
decision times (CLK to DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at
300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to
tap 16. N_1mV = (tau / t_d) ln(V_knee / 1 mV) counts the tap delays from t_sat, where the launch
replica starts the line, to the 1 mV decision, and must lie between 9 and 14. The landing taps are
the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of
the other sign, and the last column counts the cycles of 1 mV or more read with the wrong sign.

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 121.6 | 52.24 | 2.327 | 1535 | 79.42 | 10.18 | 1 | 9 | 0.2305 | 0 |
| ss_hot | 207.3 | 83.63 | 2.479 | 1948 | 75.71 | 10.72 | 1 | 10 | 0.3647 | 0 |
| ss_cold | 211.2 | 85.06 | 2.483 | 2037 | 33.87 | 8.745 | 0 | 7 | 0.375 | 0 |
| ff_cold | 84.19 | 35.1 | 2.398 | 1315 | 87.83 | 10.73 | 2 | 11 | 0.1575 | 0 |

N_1mV lies outside 9 to 14 at ss_cold.

The comparator here is the first cut's, with its MIM load capacitors. Its knee at ss_cold (34 mV) lies far below the other corners (76 to 88 mV), so ss_cold would need tau/t_d of 2.56 where the line gives 2.48 (the other corners would then stay between 10.5 and 11.2). The launch follows the comparator: tap 1 rises 4.0 (ff_cold) to 4.8 (ss_hot) tap delays after t_sat. At every corner +1 mV after -50 mV and -1 mV after +50 mV read the right sign and land at the same tap.

## After the comparator was resized

Two single runs of the track bench on the merge of the resized comparator (commit bc3ae28, schematic), `signoff sim signoff/nectime.toml track --corner CORNER`:

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 143.1 | 52.25 | 2.74 | 1789 | 75.56 | 11.85 | 2 | 11 | 0.23 | 0 |
| ss_cold | 188.2 | 85.06 | 2.212 | 2136 | 43.52 | 8.346 | 0 | 7 | 0.3753 | 0 |

ss_hot and ff_cold were not run on this tree. N_1mV misses its floor of 9 at ss_cold (see doc/design-notes.md).
