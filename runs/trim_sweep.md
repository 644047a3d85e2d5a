# Recorded trim sweep

`make trim` (trim/record.py) runs the ring bench in its sweep mode
(`benches/ring.py --sweep`) at each condition of `trim/sweep.toml`: kalo_bias,
kalo_ring with its injection gates tied to vss, and kalo_combiner as the
ring's load, free-running from a supply ramp, with the trim code bisected
on the free-running frequency (schematic, 200 ps time step limit, windows of
0.3 us after 0.4 us of settling, the first 7 us left for the bias to
settle). The run below is the one that wrote `trim/codes.csv`.

| Condition | Result |
|---|---|
| tt, 1.8 V, 27 C | codes 25 and 26, 44.11 and 45.06 MHz |
| ss_cold (ss, 1.62 V, -20 C, res and cap high) | no code reaches 45 MHz: codes 30 and 31 give 40.12 and 40.74 MHz |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | codes 15 and 16, 44.73 and 45.52 MHz |
| ff, 1.62 V, 85 C, res and cap low | stopped before the bisection finished |
| ss, 1.98 V, -20 C, res and cap high | stopped before the bisection finished |
| ss, 1.62 V, -20 C, res and cap low | stopped before the bisection finished |
| ff, 1.98 V, 85 C, res and cap high | stopped before the bisection finished |

The four crossing runs were stopped by hand after about 8 us of simulated
time to free the cores for the sign-off corners, so they recorded nothing.
At tt the pair lies in the upper outer segment (codes 24 to 31), whose steps
are coarse (2.1 % here), because the combiner's gate load needs more
starving current than the middle of the trim law gives.
