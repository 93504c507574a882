# Tracking across corners

The comparator, the done detector and the delay line with its replica are their extracted layouts (build/layout,
parasitic capacitance only), and the capture latches are schematics with estimated wire loads. The figures come
from `signoff sim signoff/nectime.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit ce292db.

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
| tt | 95.37 | 52.83 | 1.805 | 1342 | -13.83 | 163.2 | 13.88 | 3 | 10 | 0.08248 | 2.133 | 0 |
| ss_hot | 161 | 84.59 | 1.904 | 2171 | -49.01 | 99.16 | 14.37 | 3 | 10 | 0.1376 | 3.359 | 0 |
| ss_cold | 177.4 | 84.6 | 2.097 | 1890 | -10.96 | 41.94 | 12.86 | 1 | 8 | 0.129 | 3.121 | 0 |
| ff_cold | 57.74 | 35.29 | 1.636 | 921.5 | -0.07755 | 271.6 | 13.6 | 4 | 10 | 0.05266 | 1.458 | 0 |

N_1mV lies outside 9 to 14 at ss_hot.
The lead spreads over 48.9 ps, more than half the shortest tap delay (17.6 ps).
