# Recorded trim sweep

`make trim` (trim/record.py) runs the ring bench in its sweep mode
(`benches/ring.py --sweep`) at each condition of `trim/sweep.toml`:
kalo_bias, kalo_inject and kalo_ring with kalo_combiner as the ring's load,
every run started from the bias's operating point. The sweep bisects the
codes on the free-running detuning d_free (injection lines at vdd/2). It
then steps the reference of a locked run on the code nearest +1 % d_free
down from +2.5 % to -0.5 % in 0.5 % steps, and on down to at most -3 %
while the lowest point has the smallest differential edge error, and
takes the best point from a parabola through the smallest error and its
neighbours. It records the two adjacent codes that straddle the best point
once both lock. Where one of them does not lock, the pair moves one code
away from it. All runs use the extracted core (capacitance only, from
layout/kalo_ring.tcl) and the schematics of the other blocks, with the
wire load estimates of kalo_combiner on the eighteen ring routes and its
own switching nets, and the scale of the law at 1.38 times the starving
current of the unloaded schematic (doc/bias.rst). `make trim` wrote every
row below in one run of 9 minutes on 7 cores, from commit ca1cd0d's
circuits. Every recorded pair straddles its best point. The free-running
ring here is kalo_ring itself with both injection lines held at vdd/2
(benches/ring.py).

| Condition | Codes | d_free of the codes | Best point |
|---|---|---|---|
| tt, 1.8 V, 27 C | 10 and 11 | -0.54 and -0.97 % | -0.58 % |
| ss_cold (ss, 1.62 V, -20 C, res and cap high) | 29 and 30 | +1.45 and +0.02 % | +0.11 % |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | 1 and 2 | +2.14 and -0.53 % | -0.40 % |
| ff, 1.62 V, 85 C, res and cap low | 1 and 2 | +0.81 and -1.04 % | -0.22 % |
| ss, 1.98 V, -20 C, res and cap high | 22 and 23 | +1.20 and -1.05 % | -0.85 % |
| ss, 1.62 V, -20 C, res and cap low | 11 and 12 | +0.31 and -0.01 % | +0.11 % |
| ff, 1.98 V, 85 C, res and cap high | 23 and 24 | +0.76 and -1.93 % | -0.44 % |

The typical pair lies at the low end of the fine region (codes 8 to 19).
ss_cold and ff_hot lie in the coarse outer segments (steps of about 1.4 to
2.7 %), so one code of each pair sits away from its best point: code 1 at
ff_hot is 2.5 % above it.

The record made with the wire load estimates before the law was scaled
again (commit 170fbbd) put tt at codes 19 and 20 and found no pair at
ss_cold, because code 31 still ran free at +2.98 %
(doc/failures/tx-power-wire-loads.rst). The earlier records are kept in
the history of this file and of trim/codes.csv.
