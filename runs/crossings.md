# Block benches at the crossings

`make crossings` (corners/crossings.py) runs `signoff run
corners/crossings.toml`, which holds the four crossings that the
specified ranges allow beside the sign-off corners, the bias and injection
benches (bias_start, bias_trim, inject) and the same limits as the
sign-off rows that read their figures. It wrote runs/crossings.csv from
commit 730139b (kalo_bias with the starving current scaled by 1.32,
kalo_inject uncorrected, both schematic), in about 7 minutes on 2 cores.
The ring ran at every crossing in the recorded sweep (`make trim`,
runs/trim_sweep.md, extracted core), which found a locking pair of codes
at each. The whole transmitter ran at the crossings in the tx bench by `make
crossings_tx` (runs/crossings_tx.md).

The crossings are fast process at 1.62 V and 85 C with low passives
(ff_hot_low_supply), slow process at 1.98 V and -20 C with high passives
(ss_cold_high_supply), slow process at 1.62 V and -20 C with low passives
(ss_cold_passives_low) and fast process at 1.98 V and 85 C with high
passives (ff_hot_passives_high). The table gives the worst value over the
four, and the crossings that miss.

| Row (bench) | Worst at the crossings | Limit | Crossings that miss |
|---|---|---|---|
| bias_startup (bias_start, 100 ns and 1 ms ramps) | 1.72 uA | at least 1.0 uA | none |
| bias_settle (bias_start) | 2215 ns | at most 1000 ns | all four, as at the sign-off corners |
| vbias_ripple (bias_start) | 0.178 % | at most 0.1 % | all four, as at the sign-off corners |
| trim_order (bias_trim) | 0 | 0 | none |
| trim_span (bias_trim) | 1.80 : 1 | at least 2 : 1 | all four, as at the sign-off corners |
| trim_step_middle (bias_trim) | 0.58 % | at most 0.8 % | none |
| trim_step_outer (bias_trim) | 2.99 % | at most 3.6 % | none |
| trim_settle (bias_trim) | 458 ns | at most 500 ns | none |
| inject_skew (inject) | 36.2 ps | at most 12 ps | ff_hot_low_supply (36.2 ps), ss_cold_high_supply (21.1 ps) |

The injection drivers' skew is the one miss that the sign-off corners do
not show. Its cause has not been looked into; the squarer's threshold,
which moves with the strengths of its two devices while the reference
swings from rail to rail, is the first thing to check. It is listed in
signoff/pending (key crossings), and no row of an own configuration holds
it yet.
