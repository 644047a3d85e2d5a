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
| ref | input | 45 MHz reference, CMOS levels, duty cycle 49 to 51 % (edge error at most 1 degree at tt, ring bench rows duty49 and duty51) |
| data | input | BPSK bit, 0 and 1 give carrier phases 180 degrees apart |
| high_range | input | 1 selects the high range, 0 the low range with half the tail current |
| trim4 to trim0 | input | starving current code, from trim/codes.csv or the search from the pins below |
| rf | output | open drain, cascoded, to the off-chip coil and match |

A user finds the trim code from the pins: starting at the recorded code,
the code with the smallest 45 MHz sideband at rf is kept, probing at most
four codes and never a code whose carrier slips against nine times the
reference. The mismatch bench uses the same procedure.

## 2. Results

The figures below come from the sign-off run of commit 7711089 (`bash
.ci/run` on a clean clone with an empty HOME and ../shared beside it,
5,782 s of wall time on 8 cores, of which 4,427 s in the spec group
and 1,349 s for the three planted faults, all caught). It ended SIGNOFF
OPEN: every failed item is listed in `signoff/pending`. Every circuit
figure is schematic, because the drawn core does not exist yet, and the
model's figures are marked as such. The datasheet (doc/datasheet.rst)
gives the same results with the power of each block, the mismatch
samples, the model's parameters and a phase-noise estimate, and its plots.

The table below gives the worst figure of each row at each corner, high
range unless the row says otherwise. Rows marked own are the project's own
rows.

| Row (bench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| function_tt, function: correct flips of two toggles at each code of the pair (tx) | 2, low range 2 | 2, low range 2 | 2, low range 2 | at least 2 |
| lock: slips over 2 us at both codes (tx) | 0, low range 0 | 0, low range 0 | 0, low range 0 | 0 |
| flip_settle (tx) | 15.4 ns, low range 11.8 ns | 8.4 ns, low range 12.2 ns | 23.9 ns, low range 17.2 ns | at most 50 ns |
| pout_high (tx) | -12.21 dBm | -12.33 dBm | -11.94 dBm | at least -14 dBm |
| pout_low (tx, low range) | -16.17 dBm | -16.37 dBm | -15.88 dBm | at least -20 dBm |
| power_high (tx) | 0.807 mW | 0.628 mW | 1.183 mW | at most 0.9 mW at tt |
| power_low_stretch (tx, low range) | 0.701 mW | 0.541 mW | 1.052 mW | at most 0.35 mW at tt, stretch |
| spur at the load, worse data value (tx) | -53.1 dBc, low range -45.4 dBc | -42.8 dBc, low range -49.4 dBc | -51.8 dBc, low range -46.7 dBc | |
| edge_spacing, 8 mismatch samples (mismatch) | 0.33 to 2.08 degrees, 6 samples within 0.78 | | | at most 1.0 degree |
| spur, 8 mismatch samples (mismatch) | -47.9 to -33.4 dBc | | | at most -30 dBc (stretch -36) |
| stress, own (tx) | 2.04 V, low range 1.96 V | 2.13 V, low range 1.76 V | 2.18 V, low range 2.18 V | at most 1.98 V |
| bias_startup (bias_start, 100 ns and 1 ms ramps) | 2.20 uA | 1.68 uA | 3.00 uA | at least 1.0 uA |
| bias_settle, own (bias_start) | 1865 ns | 1791 ns | 1823 ns | at most 1000 ns |
| vbias_ripple, own (bias_start) | 0.18 % | 0.11 % | 0.13 % | at most 0.1 % |
| lock range in free-running detuning (ring) | -4.56 to +2.43 % | -3.27 to +2.80 % | -5.68 to +1.98 % | |
| lock_margin, own (ring) | 2.0 % | 1.5 % | 2.0 % | at least 1.0 % |
| edge error at the first code, 50 % duty (ring) | 0.35 degrees | 1.09 degrees | 0.50 degrees | |
| duty49, duty51, own (ring) | 0.60, 0.65 degrees | | | at most 1.0 degree at tt |
| start_phase, own (ring) | 402 ns | 358 ns | 313 ns | at most 500 ns |
| trim_settle, own (bias_trim) | 345 ns | 346 ns | 343 ns | at most 500 ns |
| trim_step_middle, trim_step_outer, own (bias_trim) | 0.59, 3.04 % | 0.59, 3.06 % | 0.59, 3.01 % | at most 0.8 and 3.6 % |
| trim_span, own (bias_trim) | 1.84 : 1 | 1.84 : 1 | 1.82 : 1 | at least 2 : 1 |
| inject_skew, own (inject) | 1.6 ps | 11.2 ps | 8.6 ps | at most 12 ps |
| model_pout: model against transistors, output power (model) | 0.49 dB, low range 0.04 dB | 0.49 dB, low range 0.01 dB | 0.67 dB, low range 0.12 dB | within 1 dB |
| pout_model_high, pout_model_low, own: model output power (model) | -11.72 dBm, low range -16.13 dBm | -11.84 dBm, low range -16.37 dBm | -11.27 dBm, low range -15.76 dBm | at least -14 and -20 dBm |
| prbs_phase_error: model rms phase error, 64-bit PRBS at 120 kbps (model) | 3.01 deg, low range 3.00 deg | 3.01 deg, low range 3.00 deg | 3.02 deg, low range 3.00 deg | reported |

The recorded codes are 12 and 13 at tt, 26 and 27 at ss_cold and 5 and 6
at ff_hot (trim/codes.csv, runs/trim_sweep.md).

The whole-IP transients cost 4.2 to 4.7 CPU minutes for each simulated
microsecond (tx bench, cpu_min_per_us), about four times the budget of 1
(doc/failures/whole-ip-cpu.rst), a mismatch sample 16.4 to 20.1 CPU
minutes and a model bench run 12.4 to 14.2 CPU minutes. The phase_noise
bench is not run by the sign-off, because no row reads it; its estimate is
recorded in runs/phase_noise.md.

## 3. Getting started

Two commands set everything up. The first runs the whole transmitter at the
typical corner in the high range (one tx bench run of 6.4 us), the second
passes the tests and signs off every configuration:

    make tx
    make test

`make test` draws the core (`make layout`, into build/layout), flattens
the top level, compiles the model, runs the measurement tests, then
`signoff run` whole on each configuration in `signoff/`, prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR. `bash .ci/run`
installs what the checks use and calls `make test`. Other targets run one
bench at one corner (`make tx CORNER=ss_cold RANGE=0`, `make mismatch`,
`make ring`, `make bias_start`, `make bias_trim`, `make inject`,
`make model`, `make phase_noise`), record the trim sweep over the corners
and crossings (`make trim`, which writes `trim/codes.csv`, about 15 minutes
on 8 cores), record the free-running frequency at every code
(`make trim_curve`, which writes `runs/trim_curve.csv`), run the block
benches at the crossings of the specified ranges (`make crossings`, which
writes `runs/crossings.csv`), run eight mismatch samples at ss_cold and at
ff_hot (`make mismatch_corners`, which writes `runs/mismatch_corners.csv`),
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
| corners/ | the configuration of the crossings and the generators of the crossing and corner-mismatch records |
| signoff/ | the locked limits, the configurations of the transmitter (kalo_tx, kind models) and of the drawn core (kalo_ring, kind analog), and the pending list |
| tests/ | measurement and model tests, their cases and the planted faults |
| doc/ | the datasheet (doc/datasheet.rst) with its plots and their generator, block descriptions, the phase-noise estimate, the design review and one note per design failure |
| runs/ | records of runs that are too long for CI |

## 6. Status

Every block is transistors on the schematic, and the whole transmitter
locks and flips phase at tt, ss_cold and ff_hot in both ranges (tx bench,
rows function_tt and function). The real-number model agrees with the
transistors' output power within 0.67 dB at every corner in both ranges
(row model_pout), and the datasheet is written. Nothing is drawn yet, so
every circuit figure above is schematic. What is not met, or not built, is listed with its reason in
`signoff/pending`, which `make test` prints after the sign-off. The largest
misses are listed below.

- Mismatch samples 7 and 8 at tt read 1.78 and 2.08 degrees of edge
  error: the search from the pins kept the code with the smallest 45 MHz
  sideband, which left the ring about 1.5 % detuned. With the buffered
  combiner the sideband hardly moves with detuning, so it no longer tells
  the best code (doc/failures/mismatch-recorded-code.rst).
- The output cascode sees 2.04 to 2.18 V from drain to source in the high
  range, against 1.98 V (own row stress), and an injection driver 2.18 V
  at ff_hot in the low range.
- At ss_cold and ff_hot the recorded pairs lie in coarse trim steps, so one
  code of each sits up to 2.7 % from the best point, and two crossings of
  the specification's ranges have no code at all (runs/trim_sweep.md).
- kalo_bias takes 1.8 to 1.9 us to settle after a supply ramp against 1 us,
  and its supply power is 148 uW at tt against a budget of 60 uW
  (doc/bias.rst).
- A whole-IP transient costs 4.2 to 4.7 CPU minutes for each simulated
  microsecond against a budget of 1 (doc/failures/whole-ip-cpu.rst), so
  CI takes about 96 minutes of wall time on 8 cores against the
  30 that the specification aims at.
