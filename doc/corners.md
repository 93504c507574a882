# Tracking across corners

Schematic with estimated wire loads, from `signoff sim signoff/nectime.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit 00570d5.

The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the
decision times (CLK to DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at
300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to
tap 16. N_1mV = (tau / t_d) ln(V_knee / 1 mV) counts the tap delays from t_sat, where the launch
replica starts the line, to the 1 mV decision, and must lie between 9 and 14. The landing taps are
the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of
the other sign, and the last column counts the cycles of 1 mV or more read with the wrong sign.

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 143.1 | 52.25 | 2.739 | 1789 | 75.56 | 11.85 | 2 | 11 | 0.23 | 0 |
| ss_hot | 213.5 | 83.65 | 2.552 | 2383 | 47.53 | 9.853 | 1 | 10 | 0.3646 | 0 |
| ss_cold | 188.1 | 85.06 | 2.211 | 2136 | 43.56 | 8.345 | 0 | 7 | 0.3753 | 0 |
| ff_cold | 110.3 | 35.1 | 3.143 | 1580 | 72.85 | 13.48 | 3 | 14 | 0.157 | 0 |

N_1mV lies outside 9 to 14 at ss_cold.
1 mV lands past tap 13 at ff_cold.
