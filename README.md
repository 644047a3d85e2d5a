# kalo-edge

kalo-edge is a 405 MHz BPSK transmitter IP for the MICS band on SKY130. A
45 MHz reference injection-locks a nine-stage pseudo-differential
current-starved ring through even-loading one-stage injection: every ring
node carries an identical limited pull-down and pull-up, and only stage 0's
are driven, so both outputs of stage 0 are corrected on both half cycles.
An edge combiner buffers each ring stage with a regenerating latch, ANDs
adjacent buffered phases into nine pulses per reference cycle, which gives a
405 MHz square-wave current into an off-chip 220 nH tank, and steers that
current between two legs on the data bit to flip the carrier by 180
degrees. A constant-gm bias with a segmented 5-bit trim sets the ring's
starving current and the output tail.

```
ref ──> kalo_inject ──> inj_p, inj_n ──> kalo_ring (9 stages, a limited pull-down and pull-up on each of 18 nodes, stage 0 driven)
                                             │ p0..p8, n0..n8
trim[4:0] ──> kalo_bias ── vbn, vbp ────────>┘
                  └─────── vbtail ──> kalo_combiner (9 edge buffers, 2 x 9 AND stacks) <── data, high_range
                                             │ rf (open drain, cascoded)
                     board model: package, pad, 220 nH (Q 30), C1, C2, 50 ohm
```

## 1. Ports

The top cell kalo_tx has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| ref | input | 45 MHz reference, CMOS levels, duty cycle 49 to 51 % (ring bench rows duty49 and duty51, at most 1 degree of edge error at tt; the extracted core reads 0.82 and 1.01 degrees) |
| data | input | BPSK bit, 0 and 1 give carrier phases 180 degrees apart |
| high_range | input | 1 selects the high range, 0 the low range with half the tail current |
| trim4 to trim0 | input | starving current code, from trim/codes.csv or the search from the pins below |
| rf | output | open drain, cascoded, to the off-chip coil and match |

A user finds the trim code from the pins: starting at the recorded code,
the code with the smallest 45 MHz sideband at rf is kept, probing at most
four codes and never a code whose carrier slips against nine times the
reference. The mismatch bench follows it with short probes, whose slip
count can pass a slow slip or a ring not yet locked again after a code
step (datasheet, section 4).

## 2. Results

The figures below come from the sign-off run of commit 69b0a92 (`bash
.ci/run` on a clean clone with an empty HOME and ../shared beside it,
1,943 s of wall time on 8 cores, of which 1,683 s in the spec group of
kalo_tx and 224 s for its three planted faults, all caught). It ended
SIGNOFF OPEN for both configurations: every failed item is listed in
`signoff/pending`, and the layout fault of signoff/kalo_ring.toml was
caught too. Every whole-IP figure simulates the drawn core's
capacitance-only extraction with the schematics of kalo_bias, kalo_inject
and kalo_combiner; the bias and injection benches are schematic, and the
model's figures are marked as such. The datasheet (doc/datasheet.rst)
gives the same results with the power of each block, the mismatch
samples, the model's parameters and a phase-noise estimate, and its plots.
The drawn core is described in doc/layout.rst.

The table below gives the worst figure of each row at each corner, high
range unless the row says otherwise. Rows marked own are the project's own
rows.

| Row (bench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| function_tt, function: correct flips of two toggles at each code of the pair (tx) | 2, low range 2 | 2, low range 2 | 2, low range 2 | at least 2 |
| lock: slips over 2 us at both codes (tx) | 0, low range 0 | 0, low range 0 | 0, low range 0 | 0 |
| flip_settle (tx) | 17.9 ns, low range 14.2 ns | 7.6 ns, low range 14.8 ns | 26.7 ns, low range 23.0 ns | at most 50 ns |
| pout_high (tx) | -11.98 dBm | -12.08 dBm | -11.93 dBm | at least -14 dBm |
| pout_low (tx, low range) | -15.68 dBm | -15.62 dBm | -15.90 dBm | at least -20 dBm |
| power_high (tx, worse code) | 0.867 mW | 0.697 mW | 1.175 mW | at most 0.9 mW at tt |
| power_low_stretch (tx, low range, worse code) | 0.766 mW | 0.613 mW | 1.050 mW | at most 0.35 mW at tt, stretch |
| spur at the load, worse data value (tx) | -48.8 dBc, low range -43.2 dBc | -41.5 dBc, low range -43.8 dBc | -47.4 dBc, low range -45.8 dBc | |
| edge_spacing, 8 mismatch samples (mismatch) | 0.41 to 1.91 degrees, 1 sample within 1 | | | at most 1.0 degree |
| spur, 8 mismatch samples (mismatch) | -41.5 to -31.9 dBc | | | at most -30 dBc (stretch -36) |
| stress, own (tx) | 2.01 V, low range 1.94 V | 1.87 V, low range 1.78 V | 2.11 V, low range 2.11 V | at most 1.98 V |
| bias_startup (bias_start, 100 ns and 1 ms ramps) | 2.20 uA | 1.68 uA | 3.00 uA | at least 1.0 uA |
| bias_settle, own (bias_start) | 1216 ns | 1861 ns | 1339 ns | at most 1000 ns |
| vbias_ripple, own (bias_start) | 0.15 % | 0.14 % | 0.15 % | at most 0.1 % |
| lock range in free-running detuning (ring) | -5.47 to +1.96 % | -4.48 to +2.45 % | -7.03 to +3.14 % | |
| lock_margin, own (ring) | 2.5 % | 1.0 % | 1.0 % | at least 1.0 % |
| edge error at the first code, 50 % duty (ring) | 0.62 degrees | 0.79 degrees | 1.20 degrees | |
| duty49, duty51, own (ring) | 0.82, 1.01 degrees | | | at most 1.0 degree at tt |
| start_phase, own (ring) | 447 ns | 447 ns | 269 ns | at most 500 ns |
| trim_settle, own (bias_trim) | 480 ns | 477 ns | 489 ns | at most 500 ns |
| trim_step_middle, trim_step_outer, own (bias_trim) | 0.58, 2.96 % | 0.58, 2.96 % | 0.58, 2.95 % | at most 0.8 and 3.6 % |
| trim_span, own (bias_trim) | 1.81 : 1 | 1.81 : 1 | 1.80 : 1 | at least 2 : 1 |
| inject_skew, own (inject) | 1.6 ps | 11.2 ps | 8.6 ps | at most 12 ps |
| model_pout: model against transistors, output power (model) | 0.51 dB, low range 0.11 dB | 0.60 dB, low range 0.15 dB | 0.65 dB, low range 0.07 dB | within 1 dB |
| pout_model_high, pout_model_low, own: model output power (model) | -11.46 dBm, low range -15.78 dBm | -11.41 dBm, low range -15.77 dBm | -11.26 dBm, low range -15.95 dBm | at least -14 and -20 dBm |
| prbs_phase_error: model rms phase error, 64-bit PRBS at 120 kbps (model) | 2.93 deg, low range 2.93 deg | 2.93 deg, low range 2.92 deg | 2.93 deg, low range 2.94 deg | reported |

The recorded codes, found on the extracted core with the wire load
estimates of kalo_combiner, are 10 and 11 at tt, 29 and 30 at ss_cold and
1 and 2 at ff_hot (trim/codes.csv, runs/trim_sweep.md), and every
crossing of the specified ranges has a pair too. Supply power is read at
the worse code of the pair. The high range draws 0.867 mW at tt, 3.7 %
under the 0.9 mW row, with an estimated wire load on every switching net
of kalo_combiner and on the eighteen routes from the core to it
(doc/failures/tx-power-wire-loads.rst).

The drawn core (signoff/kalo_ring.toml) passes DRC (KLayout deck and
Magic's full rules) and LVS (180 devices, 24 ports), covers 32,990 um2
(192.0 by 171.7 um) and carries 3,937 fF of wiring. Its own row
core_spacing reads 0.290, 0.209 and 0.646 degrees at tt, ss_cold and
ff_hot against 0.25, and the planted layout fault
(tests/faults/ring_layout_open.patch) is caught by LVS.

The whole-IP transients cost 2.7 to 2.9 CPU minutes for each simulated
microsecond with the benches sharing the cores (tx bench,
cpu_min_per_us), about three times the budget of 1
(doc/failures/whole-ip-cpu.rst), a mismatch sample of 2.5 to 2.9 us 6.8
to 8.1 CPU minutes, a model bench run 7.0 to 8.2 CPU minutes and a ring
bench run 8.7 to 9.2 CPU minutes. The tx, model and ring benches run
their independent simulations side by side. The phase_noise and ring_ramp
benches are not run by the sign-off, because no row reads them; the
phase-noise estimate is recorded in runs/phase_noise.md.

## 3. Getting started

Two commands set everything up. The first runs the whole transmitter at the
typical corner in the high range (two tx runs of 2.3 us side by side, one
for each code of the recorded pair), the second passes the tests and signs
off every configuration:

    make tx
    make test

`make test` draws the core (`make layout`, into build/layout), flattens
the top level, compiles the model, runs the measurement tests, then
`signoff run` whole on each configuration in `signoff/`, prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR. `bash .ci/run`
installs what the checks use and calls `make test`. Other targets run one
bench at one corner (`make tx CORNER=ss_cold RANGE=0`, `make mismatch`,
`make ring`, `make bias_start`, `make bias_trim`, `make inject`,
`make model`, `make phase_noise`, `make ring_ramp` for the lock after a
supply ramp), record the trim sweep over the corners and crossings
(`make trim`, which writes `trim/codes.csv`, about 9 minutes on 7 cores),
record the free-running frequency at every code (`make trim_curve`, which
writes `runs/trim_curve.csv`), run the block benches at the crossings of
the specified ranges (`make crossings`, which writes `runs/crossings.csv`),
run the tx bench there with the drawn core (`make crossings_tx`, which
writes `runs/crossings_tx.csv`), run eight mismatch samples at ss_cold and
at ff_hot (`make mismatch_corners`, which writes
`runs/mismatch_corners.csv`),
draw the datasheet's plots from the last sign-off run (`make plots`, into
`doc/img`), or the picture of the drawn core (`make layout_png`).

## 4. Tools

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic
(which draws the core from layout/kalo_ring.tcl with the kit's device
generators, and which `signoff` uses with netgen and KLayout for DRC, LVS
and extraction), Icarus Verilog (iverilog and vvp) for the real-number
model, Python 3.11 with numpy and pytest, GNU make and patch, and
`signoff`, the sign-off tool installed on the machine. `make layout_png`
also needs the klayout module of `$PYTHON_EXE`. `make plots` also needs matplotlib, which CI does
not use. Only the last line of `signoff run`, SIGNOFF PASS,
is a sign-off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

## 5. Contents

This table lists where each part lives.

| Path | Contents |
|---|---|
| circuits/ | one block a file: kalo_bias, kalo_stage, kalo_ring, kalo_inject, kalo_combiner, and the top level kalo_tx with its supply decoupling |
| layout/ | the Magic script that draws kalo_ring with its injection devices, and the generator of its picture |
| benches/ | ngspice decks and command benches (tx, mismatch, ring, bias_start, bias_trim, inject, model, phase_noise) and the board model |
| model/ | the real-number model of the transmitter in SystemVerilog and its bench module |
| kalo/ | the waveform measurement (numpy), the recorded codes, the model runner and the bench helpers |
| trim/ | the recorded trim sweep and the frequency-against-code curve, their conditions and generators |
| corners/ | the configurations of the crossings (block benches and tx bench) and the generators of the crossing and corner-mismatch records |
| signoff/ | the locked limits, the configurations of the transmitter (kalo_tx, kind models) and of the drawn core (kalo_ring, kind analog), and the pending list |
| tests/ | measurement and model tests, their cases and the planted faults |
| doc/ | the datasheet (doc/datasheet.rst) with its plots and their generator, block descriptions, the phase-noise estimate, the design review and one note per design failure |
| runs/ | records of runs that are too long for CI |

## 6. Status

Every block is transistors, and the core (kalo_ring with its eighteen
injection devices) is drawn by layout/kalo_ring.tcl, DRC clean and LVS
matched (signoff/kalo_ring.toml). Every whole-IP bench simulates its
capacitance-only extraction with the other blocks' schematics, and the
whole transmitter locks and flips phase at tt, ss_cold and ff_hot in both
ranges (tx bench, rows function_tt and function). The real-number model
agrees with the transistors' output power within 0.65 dB at every
corner in both ranges (row model_pout). What is not met, or not built, is
listed with its reason in `signoff/pending`, which `make test` prints
after the sign-off. The largest misses are listed below.

- The drawn core carries 29 to 32 fF of wiring on each ring node against
  the 10 fF that the schematic's estimate held, so the starving current
  was raised by 1.32, and by 1.38 in all once the routes to the combiner
  and its own nets carried wire load estimates. The high range draws
  0.867 mW at tt, 3.7 % under the limit, after the trim DAC was halved and
  the edge buffers made lighter (doc/failures/layout-node-load.rst,
  tx-power-wire-loads.rst). The core's own row core_spacing misses at tt
  and ff_hot (doc/layout.rst).
- Seven of the eight mismatch samples at tt read more than 1 degree of
  edge error on the extracted core, up to 1.91 degrees, and the same eight
  samples read up to 2.82 degrees at ss_cold and 5.36 degrees at ff_hot
  (`make mismatch_corners`, runs/mismatch_corners.csv, extracted core).
  One sample at
  each corner there was measured out of lock, sample 8 at ss_cold before
  the ring had locked again after the search's last code step and sample 6
  at ff_hot at a code that slips, so their spur figures are not those of a
  locked transmitter (datasheet, section 7). Each sample's error
  follows its locked detuning, and the search from the pins keeps the code
  with the smallest 45 MHz sideband, which hardly moves with detuning, so
  it does not tell the best code (doc/failures/mismatch-recorded-code.rst).
- The output cascode sees 2.01 V at tt at a data toggle in the high range,
  and a ring latch 2.11 V at ff_hot in both ranges, against 1.98 V (own
  row stress).
- At ss_cold and ff_hot the recorded pairs lie in coarse trim steps, so one
  code of a pair can sit up to 2.5 % from the best point
  (runs/trim_sweep.md). The injection drivers' skew misses at two
  crossings (runs/crossings.md), and in the tx bench at the crossings a
  ring latch sees 2.11 V at 1.98 V supply (runs/crossings_tx.md), where
  every crossing now locks at both codes.
- kalo_bias takes 1.2 to 1.9 us to settle after a supply ramp against 1 us
  (doc/bias.rst). At 51 % reference duty the ring's edge error reads
  1.01 degrees at tt on the extracted core (own row duty51), and the range
  of 45 to 55 % waits for a duty-cycle corrector, because the first design
  left too much skew (doc/failures/duty-corrector-residual.rst).
- A whole-IP transient with the extracted core costs 2.7 to 2.9 CPU
  minutes for each simulated microsecond against a budget of 1
  (doc/failures/whole-ip-cpu.rst). CI took 1,943 s (32 minutes) of wall
  time on 8 cores in the run above, inside the 75 minutes that CI is held
  to and close to the 30 minutes that the specification aims at.
