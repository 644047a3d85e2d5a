# Injection driver timing

Delay from the reference pin crossing vdd/2 (1 ns edges through 1 kohm) to
inj_p rising, minus the delay from the falling reference edge to inj_n
rising, each output loaded by one injection gate and 5 fF. These are runs
of the inject bench (`benches/inject.sp`, `signoff sim` at each corner,
schematic) with the first inverter's pfet width changed in a scratch copy
of kalo_inject while the width was chosen. The signed difference is shown
here; the bench prints its magnitude as inject_skew_ps.

| pfet width of the first inverter | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.0 um  | -12.4 ps | -22.1 ps | -5.7 ps |
| 1.1 um  | -1.6 ps  | -11.2 ps | 8.7 ps  |
| 1.2 um  | 7.8 ps   | -1.9 ps  | 21.6 ps |
| 1.35 um | 19.9 ps  | 10.1 ps  | 38.9 ps |

The design uses 1.1 um. The residual difference over the corners comes
mostly from the first inverter's threshold moving against the slow input
edge, and it takes up to about half of the 20 ps half-cycle budget.
