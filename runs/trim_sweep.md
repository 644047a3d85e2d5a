# Recorded trim sweep

`make trim` (trim/record.py) runs the ring bench in its sweep mode
(`benches/ring.py --sweep`) at each condition of `trim/sweep.toml`:
kalo_bias, kalo_inject and kalo_ring with kalo_combiner as the ring's load,
every run started from the bias's operating point. The sweep bisects the
codes on the free-running detuning d_free (injection switches off), steps
the reference of a locked run from -0.5 to +2.5 % d_free to find the best
point (smallest differential edge error), and records the two adjacent
codes that straddle it once both lock. All runs are schematic. The run
below wrote `trim/codes.csv`.

| Condition | Codes | d_free of the codes | Best point | Edge error at the codes |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 12 and 13 | +0.43 and -0.07 % | +0.04 % | |
| ss_cold (ss, 1.62 V, -20 C, res and cap high) | 26 and 27 | +1.29 and -0.76 % | +0.47 % | 1.00 and 1.75 degrees |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | 4 and 5 | +2.83 and -0.06 % | -0.05 % | 2.24 and 0.90 degrees |
| ss, 1.98 V, -20 C, res and cap high | 24 and 25 | +2.18 and -0.45 % | +0.01 % | |
| ss, 1.62 V, -20 C, res and cap low | 5 and 6 | +0.82 and -1.08 % | +0.43 % | |
| ff, 1.62 V, 85 C, res and cap low | none | code 0 reaches only +0.34 % d_free | | |
| ff, 1.98 V, 85 C, res and cap high | none | the free-running ring did not start at code 0 | | |

At tt the best point reads 0.40 degrees of differential edge error, rising
by about 0.75 degrees for each 1 % of detuning above it and 0.67 below.
ss_cold and ff_hot lie in the coarse regions of the trim law (steps of 2 to
3 %), so one code of each pair sits 1.5 to 2.9 % from the best point, with
1.75 and 2.24 degrees of edge error. The two crossings without codes are
listed in signoff/pending (key crossings): at fast process, 85 C and
1.62 V the ring runs faster than the slowest code allows, and at fast
process with high resistors the free-running run at code 0 did not
oscillate, which has not been looked into.
