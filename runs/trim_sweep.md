# Recorded trim sweep

`make trim` (trim/record.py) runs the ring bench in its sweep mode
(`benches/ring.py --sweep`) at each condition of `trim/sweep.toml`:
kalo_bias, kalo_inject and kalo_ring with kalo_combiner as the ring's load,
every run started from the bias's operating point. The sweep bisects the
codes on the free-running detuning d_free (injection switches off), steps
the reference of a locked run on the code nearest +1 % d_free from -0.5 to
+2.5 % to find the best point (smallest differential edge error), and
records the two adjacent codes that straddle it once both lock. Where one
of them does not lock, the pair moves one code away from it. All runs are
schematic, with the injection limiters at 0.2 of the stage current. The
table lists the record in `trim/codes.csv`: `make trim` wrote every row but
ff_hot, and `python3 trim/record.py ff_hot` wrote ff_hot after the base
code of the best-point search was changed from the code just above +1 %
to the code nearest it, because the code above (code 4, +2.87 %) did not
lock. Every recorded pair straddles its best point.

| Condition | Codes | d_free of the codes | Best point | Edge error at the codes |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 12 and 13 | +0.43 and -0.06 % | +0.01 % | 0.51 and 0.35 degrees |
| ss_cold (ss, 1.62 V, -20 C, res and cap high) | 26 and 27 | +1.30 and -0.77 % | +0.17 % | 1.11 and 1.09 degrees |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | 5 and 6 | -0.02 and -2.68 % | -0.07 % | 0.50 and 2.68 degrees |
| ss, 1.98 V, -20 C, res and cap high | 24 and 25 | +2.20 and -0.44 % | +0.01 % | |
| ss, 1.62 V, -20 C, res and cap low | 5 and 6 | +0.82 and -1.08 % | +0.15 % | |
| ff, 1.62 V, 85 C, res and cap low | none | code 0 reaches only +0.35 % d_free | | |
| ff, 1.98 V, 85 C, res and cap high | none | the free-running run at code 0 did not oscillate | | |

At tt the best point reads about 0.35 degrees of differential edge error,
rising by about 0.75 degrees for each 1 % of detuning above it. ss_cold and
ff_hot lie in the coarse regions of the trim law (steps of 2 to 2.7 %), so
one code of each pair sits well away from the best point: code 6 at ff_hot
reads 2.68 degrees. At ff_hot the code above the best point (code 4,
+2.87 %) lies outside the lock range. The two crossings without codes are
listed in signoff/pending (key crossings): at fast process, 85 C and
1.62 V the ring runs faster than the slowest code allows, and at fast
process with high resistors the free-running run at code 0 did not
oscillate, which has not been looked into.
