# Phase noise, estimate from .noise, schematic

These are runs of the phase_noise bench (`benches/phase_noise.py`, method
in doc/phase_noise.rst) at the first recorded code of each corner. Every
figure is an estimate from .noise on the schematic, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
reference's own noise is not included, and neither is that of kalo_inject,
kalo_combiner or the supply. No row reads these figures.

    cd /work/main && signoff sim signoff/kalo_tx.toml phase_noise --corner tt --out /tmp/kalo-pn/sim-tt
    cd /work/main && signoff sim signoff/kalo_tx.toml phase_noise --corner ss_cold --out /tmp/kalo-pn/sim-ss_cold
    cd /work/main && signoff sim signoff/kalo_tx.toml phase_noise --corner ff_hot --out /tmp/kalo-pn/sim-ff_hot

The table lists what each run printed. Phase noise is in dBc/Hz at the
405 MHz carrier. CPU is the user time of the whole `signoff sim` command
as measured by `/usr/bin/time`, with the bench's own cpu_min (ngspice
alone) beside it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | 13 | 27 | 5 |
| f_free_mhz | 44.9421 | 45.2908 | 44.7728 |
| stage_delay_ps | 1236.2 | 1226.6 | 1240.8 |
| crossing_level_v | 0.8264 | 0.6248 | 0.9704 |
| slope_v_per_ns | 1.751 | 1.911 | 1.418 |
| noise_transition_uv | 1368.8 | 1498.7 | 1397.5 |
| jitter_stage_fs_estimate | 782.0 | 784.1 | 985.9 |
| jitter_period_fs_estimate | 3317.8 | 3326.8 | 4182.7 |
| k_vbn_pct_per_mv | 0.6188 | 0.5969 | 0.5590 |
| k_vbp_pct_per_mv | -0.1388 | -0.0781 | -0.2519 |
| bias_resistor_noise_pct | 4.822 | 7.469 | 3.588 |
| lock_bandwidth_mhz_estimate | 7.154 | 6.809 | 8.217 |
| lock_bandwidth_vbn_mhz_estimate | 7.465 | 6.549 | 8.296 |
| pn_free_ring_100khz_dbc_hz_estimate | -80.9 | -80.8 | -79.0 |
| pn_free_bias_100khz_dbc_hz_estimate | -52.2 | -53.7 | -50.1 |
| pn_free_100khz_dbc_hz_estimate | -52.2 | -53.7 | -50.1 |
| pn_locked_100khz_dbc_hz_estimate | -89.3 | -90.3 | -88.4 |
| pn_free_ring_1mhz_dbc_hz_estimate | -100.9 | -100.8 | -99.0 |
| pn_free_bias_1mhz_dbc_hz_estimate | -77.9 | -79.0 | -76.1 |
| pn_free_1mhz_dbc_hz_estimate | -77.8 | -79.0 | -76.1 |
| pn_locked_1mhz_dbc_hz_estimate | -95.0 | -95.8 | -94.4 |
| pn_free_ring_10mhz_dbc_hz_estimate | -120.9 | -120.8 | -119.0 |
| pn_free_bias_10mhz_dbc_hz_estimate | -120.3 | -119.7 | -120.0 |
| pn_free_10mhz_dbc_hz_estimate | -117.6 | -117.2 | -116.4 |
| pn_locked_10mhz_dbc_hz_estimate | -119.4 | -118.8 | -118.7 |
| CPU, whole command (cpu_min) | 115.8 s (1.89) | 118.0 s (1.93) | 133.8 s (2.18) |

Each run also printed the levels at the frozen crossing, the carrier
phases of the lock-bandwidth steps and the largest sources of the noise on
vbn, as comment lines. They are listed below.

| Corner | Levels at a rising crossing (in_p, in_n, next p, next n) | Carrier phase, reference -1 % and +1 % | Carrier phase, vbn for -1 % and +1 % | Largest shares of the noise on vbn at 1 MHz |
|---|---|---|---|---|
| tt | 0.147, 1.555, 1.876, -0.033 V | 187.73, 194.93 degrees | 187.74, 194.64 degrees | xns 26 %, xnc 14 %, xm10 10 %, xme 9 % |
| ss_cold | 0.073, 1.474, 1.707, -0.040 V | 185.85, 193.42 degrees | 185.82, 193.69 degrees | xns 27 %, xnc 14 %, xm3 10 %, xm10 9 % |
| ff_hot | 0.170, 1.621, 1.956, -0.030 V | 188.31, 194.58 degrees | 188.35, 194.57 degrees | xns 23 %, xme 15 %, xnc 12 %, xmd 11 % |

The falling crossing mirrors the rising one at every corner. The tt and
ss_cold runs ran side by side, and ff_hot after them.
