# Tracking across corners

The comparator, the done detector and the delay line with its replica are their extracted layouts (build/layout,
parasitic capacitance only), and the capture latches are schematics with estimated wire loads. The figures come
from `signoff sim signoff/nectime.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit 62edb84.

The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the
decision times (CLK to the captured DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at
300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to
tap 16. N_1mV = (tau / t_d) ln(V_knee / 1 mV) counts the tap delays from t_sat, where the launch
replica starts the line, to the 1 mV decision, and must lie between 9 and 14. The landing taps are
the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of
the other sign. CLK to TEND is the latest strobe after its clock edge, and the last column counts the cycles of
1 mV or more read with the wrong sign.

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | CLK to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 163.9 | 47.69 | 3.437 | 2415 | 91.53 | 15.52 | 7 | 0 | 0.2249 | 3.128 | 0 |
| ss_hot | 243.3 | 75.99 | 3.201 | 3387 | 54.7 | 12.81 | 4 | 15 | 0.3576 | 4.689 | 0 |
| ss_cold | 240.8 | 75.78 | 3.178 | 3114 | 40.43 | 11.76 | 2 | 11 | 0.3603 | 4.412 | 0 |
| ff_cold | - | - | - | - | - | - | - | - | - | - | - |

The measurement failed at ff_cold: decision edge missing at +2.0 mV.
N_1mV lies outside 9 to 14 at tt.
1 mV lands past tap 13 at ss_hot.
1 mV decides after TEND and reads the zero bin at tt.
