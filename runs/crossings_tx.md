# Whole transmitter at the crossings

`make crossings_tx` (corners/crossings.py crossings_tx) runs `signoff run
corners/crossings_tx.toml`, which holds the four crossings of
runs/crossings.md and the tx bench with the drawn core extracted (the
other blocks schematic), at the pair of codes recorded for each crossing
in trim/codes.csv. It wrote runs/crossings_tx.csv from commit ca1cd0d
(794 s for the rows with three benches at once on 8 cores), and ended
SIGNOFF FAIL on the row stress alone. The table gives the figures of each
crossing, high range first and low range second. Supply power is the
tx bench's pdd_mw, printed in its log and not kept in the csv.

| Crossing | Codes | Slips (worse code) | Flips | Flip settling | Output power | Supply power | Largest device voltage |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, passives low | 2, 1 | 0, 0 | 2, 2 | 8.0, 16.5 ns | -13.57, -17.65 dBm | 0.723, 0.645 mW | 1.82, 1.76 V |
| ss, 1.98 V, -20 C, passives high | 23, 22 | 0, 0 | 2, 2 | 28.2, 14.6 ns | -10.58, -13.88 dBm | 1.044, 0.916 mW | 2.11, 2.11 V |
| ss, 1.62 V, -20 C, passives low | 12, 11 | 0, 0 | 2, 2 | 7.4, 14.6 ns | -12.08, -15.61 dBm | 0.713, 0.629 mW | 1.87, 1.78 V |
| ff, 1.98 V, 85 C, passives high | 23, 24 | 0, 0 | 2, 2 | 26.5, 17.5 ns | -12.03, -16.05 dBm | 1.158, 1.033 mW | 2.11, 2.11 V |

Every crossing holds lock at both codes in both ranges, with two correct
flips of each toggle. At slow process, 1.98 V and -20 C the recorded pair
is now 22 and 23, with code 22 at +1.20 % of free-running detuning, and
both codes lock. The row stress misses at the two crossings at 1.98 V,
2.11 V at slow process and 2.11 V at fast process with high passives, each
on a latch pfet of ring stage 1 (gate to source, p1 against n1). At fast process,
1.62 V and 85 C the high range gives -13.57 dBm, 0.43 dB above the -14 dBm
row. The stress misses are listed in signoff/pending (key crossings).
