# Recorded trim sweep

`make trim` (trim/record.py) runs the ring bench in its sweep mode
(`benches/ring.py --sweep`) at each condition of `trim/sweep.toml`:
kalo_bias, kalo_inject and kalo_ring with kalo_combiner as the ring's load,
every run started from the bias's operating point. The sweep bisects the
codes on the free-running detuning d_free (injection lines at vdd/2), steps
the reference of a locked run on the code nearest +1 % d_free from -0.5 to
+2.5 % to find the best point (smallest differential edge error), and
records the two adjacent codes that straddle it once both lock. Where one
of them does not lock, the pair moves one code away from it. All runs use the
extracted core (capacitance only, from layout/kalo_ring.tcl) and the
schematics of the other blocks, with the injection limiters at 0.2 of the
stage current and the starving current scaled by 1.32 for the drawn node
load (doc/bias.rst). `make trim` wrote every row below in one run of
about 21 minutes on 7 cores. Every recorded pair straddles its best point.
The free-running ring here is kalo_ring itself with both injection lines
held at vdd/2 (benches/ring.py).

| Condition | Codes | d_free of the codes | Best point |
|---|---|---|---|
| tt, 1.8 V, 27 C | 10 and 11 | -0.31 and -0.77 % | -0.64 % |
| ss_cold (ss, 1.62 V, -20 C, res and cap high) | 29 and 30 | +0.93 and -0.64 % | +0.13 % |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | 1 and 2 | +2.93 and +0.21 % | +0.22 % |
| ff, 1.62 V, 85 C, res and cap low | 1 and 2 | +0.42 and -1.47 % | +0.05 % |
| ss, 1.98 V, -20 C, res and cap high | 22 and 23 | +1.91 and -0.43 % | 0.00 % |
| ss, 1.62 V, -20 C, res and cap low | 9 and 10 | +0.45 and +0.09 % | +0.13 % |
| ff, 1.98 V, 85 C, res and cap high | 23 and 24 | +1.58 and -1.18 % | +0.31 % |

The typical pair lies at the low end of the fine region. ss_cold and ff_hot
lie in the coarse outer segments (steps of 1.6 to 2.7 %), so one code of
each pair sits away from its best point: code 1 at ff_hot is 2.7 % above
it. Every crossing now has a pair. The two crossings that had none on the
schematic (fast process at 1.62 V and 85 C, and fast process with high
resistors) are reached with the scaled starving current, and at fast
process with high resistors the ring now runs at code 0 (d_free +50.9 %).

The record of the schematic before the core was drawn (codes 12 and 13 at
tt, 26 and 27 at ss_cold, 5 and 6 at ff_hot, none at the two crossings
above) is kept in the history of this file.
