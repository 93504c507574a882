# Tracking across corners

The comparator and the done detector are their extracted layouts (build/layout, parasitic capacitance only), and
the delay line, its replica and the capture latches are schematics with estimated wire loads. The figures come from
`signoff sim build/drawn/nectime_drawn.toml track --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/corners` (`make corners`) on commit b2e0c1f, where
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
| tt | 168.6 | 52.2 | 3.229 | 2325 | 110.9 | 15.21 | 13 | 0 | 0.2297 | 3.026 | 0 |
| ss_hot | 251.8 | 83.57 | 3.014 | 3125 | 76.16 | 13.06 | 11 | 0 | 0.3642 | 4.375 | 0 |
| ss_cold | 225.7 | 85.01 | 2.655 | 2833 | 60.27 | 10.88 | 8 | 0 | 0.3741 | 4.23 | 0 |
| ff_cold | 128.9 | 35.06 | 3.676 | 1981 | 114.1 | 17.41 | 16 | 0 | 0.1572 | 2.369 | 1 |

N_1mV lies outside 9 to 14 at tt, ff_cold.
1 mV decides after TEND and reads the zero bin at tt, ss_hot, ss_cold, ff_cold.
