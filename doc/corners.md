# Tracking across corners

The comparator, the done detector and the delay line with its replica are their extracted layouts (build/layout,
parasitic capacitance only), and the capture latches are schematics with estimated wire loads. The figures come
from `signoff sim signoff/nectime.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit d0cb85f.

The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the
decision times (CLK to the captured DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at
300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to
tap 16. The lead is LAUNCH, where the replica starts the line, less the comparator's DONE at 300 mV,
both signs averaged, and must be the same at every corner within half a tap delay. N_1mV counts the
tap delays from LAUNCH to the captured 1 mV decision and must lie between 9 and 14. The landing taps are
the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of
the other sign. CLK to TEND is the latest strobe after its clock edge, and the last column counts the cycles of
1 mV or more read with the wrong sign.

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | lead (ps) | V_knee (mV) | N_1mV from LAUNCH | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | CLK to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 94.07 | 52.81 | 1.781 | 1368 | -17.93 | 161.3 | 14.22 | 5 | 12 | 0.08304 | 2.133 | 0 |
| ss_hot | 159.4 | 84.62 | 1.884 | 2207 | -54.89 | 99.32 | 14.7 | 5 | 12 | 0.138 | 3.359 | 0 |
| ss_cold | 167.6 | 84.58 | 1.981 | 1911 | -16.24 | 44.32 | 12.78 | 3 | 9 | 0.1295 | 3.121 | 0 |
| ff_cold | 56.95 | 35.27 | 1.615 | 941.4 | -2.929 | 268.2 | 14.03 | 5 | 12 | 0.05319 | 1.457 | 0 |

N_1mV lies outside 9 to 14 at tt, ss_hot, ff_cold.
The lead spreads over 52.0 ps, more than half the shortest tap delay (17.6 ps).
