# Tracking across corners

The comparator and the done detector are their extracted layouts (build/layout, parasitic capacitance only), and
the delay line, its replica and the capture latches are schematics with estimated wire loads. The figures come from
`signoff sim build/drawn/nectime_drawn.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit f324a09, where
build/drawn/nectime_drawn.toml is signoff/nectime.toml with the two drawn cells added.

The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the
decision times (CLK to DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at
300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to
tap 16. N_1mV = (tau / t_d) ln(V_knee / 1 mV) counts the tap delays from t_sat, where the launch
replica starts the line, to the 1 mV decision, and must lie between 9 and 14. The landing taps are
the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of
the other sign. CLK to TEND is the latest strobe after its clock edge, and the last column counts the cycles of
1 mV or more read with the wrong sign.

| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | CLK to TEND (ns) | wrong signs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 163.8 | 68.14 | 2.404 | 2323 | 118.5 | 11.48 | 2 | 11 | 0.2884 | 3.905 | 0 |
| ss_hot | - | - | - | - | - | - | - | - | - | - | - |
| ss_cold | - | - | - | - | - | - | - | - | - | - | - |
| ff_cold | 122.7 | 48.65 | 2.522 | 1979 | 129.9 | 12.28 | 3 | 13 | 0.2046 | 3.049 | 0 |

The measurement failed at ss_hot: cycle at 5.13 ns has no TEND, tap 1 or tap 16 edge.
The measurement failed at ss_cold: cycle at 5.13 ns has no TEND, tap 1 or tap 16 edge.
