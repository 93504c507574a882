# Tracking across corners

The comparator, the done detector and the delay line with its replica are their extracted layouts (build/layout,
parasitic capacitance only), and the capture latches are schematics with estimated wire loads. The figures come
from `signoff sim signoff/nectime.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit 8e1c6ac.

The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the
decision times (CLK to the captured DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at
300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to
tap 16. N_1mV = (tau / t_d) ln(V_knee / 1 mV) counts the tap delays from t_sat to the 1 mV decision.
The replica's lead is LAUNCH less the detector's DONE at 300 mV, both polarities averaged, and must be
the same at every corner within half a tap. N_1mV from LAUNCH counts the tap delays from LAUNCH to the
1 mV decision, and must lie between 9 and 14. The landing taps are
the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of
the other sign. CLK to TEND is the latest strobe after its clock edge, and the last column counts the cycles of
1 mV or more read with the wrong sign.

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | lead (ps) | N_1mV from LAUNCH | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | CLK to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 94.8 | 52.84 | 1.794 | 1343 | 165 | 9.161 | -14.02 | 13.87 | 3 | 10 | 0.08162 | 2.132 | 0 |
| ss_hot | 160.9 | 84.61 | 1.902 | 2168 | 99.26 | 8.746 | -48.65 | 14.34 | 3 | 11 | 0.1362 | 3.358 | 0 |
| ss_cold | 175.8 | 84.6 | 2.078 | 1888 | 41.98 | 7.765 | -10.22 | 12.77 | 1 | 8 | 0.1289 | 3.12 | 0 |
| ff_cold | 57.29 | 35.3 | 1.623 | 922.8 | 281.5 | 9.155 | -0.613 | 13.62 | 4 | 11 | 0.05219 | 1.457 | 0 |

The replica's lead spreads by 48.0 ps over the corners, more than half the shortest tap (17.6 ps).
N_1mV from LAUNCH lies outside 9 to 14 at ss_hot.
TEND comes less than 0.3 ns after tap 16 at ss_cold.
