# Whole transmitter at the crossings

`make crossings_tx` (corners/crossings.py crossings_tx) runs `signoff run
corners/crossings_tx.toml`, which holds the four crossings of
runs/crossings.md and the tx bench with the drawn core extracted (the
other blocks schematic), at the pair of codes recorded for each crossing
in trim/codes.csv. It wrote runs/crossings_tx.csv from commit 6235ec0
(1,925 s for the rows on 8 cores), and ended SIGNOFF FAIL on the rows lock and
stress. The table gives the figures of each crossing, high range first
and low range second.

| Crossing | Codes | Slips (worse code) | Flips | Flip settling | Output power | Supply power | Largest device voltage |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, passives low | 1, 2 | 0, 0 | 2, 2 | 9.0, 17.5 ns | -13.87, -18.36 dBm | 0.757, 0.675 mW | 1.76, 1.76 V |
| ss, 1.98 V, -20 C, passives high | 23, 22 | 8, 8 | 2, 2 | 29.3, 14.5 ns | -10.70, -14.38 dBm | 1.066, 0.933 mW | 2.23, 2.12 V |
| ss, 1.62 V, -20 C, passives low | 10, 9 | 0, 0 | 2, 2 | 7.4, 14.4 ns | -12.01, -16.04 dBm | 0.740, 0.648 mW | 1.88, 1.78 V |
| ff, 1.98 V, 85 C, passives high | 23, 24 | 0, 0 | 2, 2 | 22.3, 17.4 ns | -12.24, -16.58 dBm | 1.231, 1.102 mW | 2.11, 2.11 V |

At slow process, 1.98 V and -20 C the second code of the pair (22, whose
free-running detuning the sweep put at +1.91 %) slips 8 times in its 2 us
window in both ranges, while code 23 holds lock. The sweep found code 22
locked in the ring bench, with the combiner's data held still, so the pair
sits at the edge of the lock range there; why the whole transmitter slips
where the ring bench locked has not been looked into. The same crossing gives the largest
device voltage, 2.23 V on the output cascode at a data toggle in the high
range. At fast process, 1.62 V and 85 C the high range gives -13.87 dBm,
0.13 dB above the -14 dBm row. None of these has been mended; they are
listed in signoff/pending (key crossings).
