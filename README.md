# kalo-edge

kalo-edge is a 405 MHz BPSK transmitter IP for the MICS band on SKY130. A
45 MHz reference injection-locks a nine-stage pseudo-differential
current-starved ring through even-loading one-stage injection: every ring
node carries an identical injection device and only stage 0's pair is
driven. An edge combiner ANDs adjacent ring outputs into nine pulses per
reference cycle, which gives a 405 MHz square-wave current into an off-chip
220 nH tank, and steers that current between two legs on the data bit to
flip the carrier by 180 degrees. A constant-gm bias with a segmented 5-bit
trim sets the ring's starving current and the output tail.

```
ref ──> kalo_inject ──> inj_p, inj_n ──> kalo_ring (9 stages, 18 injection devices, one pair driven)
                                             │ p0..p8, n0..n8
trim[4:0] ──> kalo_bias ── vbn, vbp ────────>┘
                  └─────── vbtail ──> kalo_combiner <── data, high_range
                                             │ rf (open drain, cascoded)
                     board model: package, pad, 220 nH (Q 30), C1, C2, 50 ohm
```

## 1. Results

The figures below come from `signoff sim` runs of the benches named in the
first column, on the schematic, before the sign-off run of this revision.
No whole-IP figure with the transistor bias exists yet (section 5).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| bias core current after a 100 ns and a 1 ms ramp (bias_start) | 1.84 uA | 1.36 uA | 2.54 uA | at least 1.0 uA |
| trim span (bias_trim) | 1.77:1 | 1.77:1 | 1.77:1 | at least 2:1 (own row, unmet) |
| largest middle-segment step (bias_trim) | 0.69 % | 0.74 % | 0.69 % | at most 0.8 % (own row) |
| largest outer-segment step (bias_trim) | 3.49 % | 3.46 % | 3.51 % | at most 3.6 % (own row) |
| vbn and vbp settling after a code step (bias_trim) | 337 ns | 303 ns | 374 ns | at most 500 ns (own row) |
| kalo_bias supply power (bias_trim) | 93 uW | 72 uW | 123 uW | |
| injection driver skew (inject) | 1.6 ps | 11.2 ps | 8.7 ps | at most 12 ps (own row) |
| free-running codes that straddle 45 MHz (make trim) | 25 and 26 | none, code 31 gives 40.7 MHz | 15 and 16 | |
| free-running frequency at the recorded pair (ring, sign-off run) | 44.71 and 44.14 MHz, no straddle | no code | 44.73 and 45.56 MHz | straddle (own row, unmet) |
| output power, high range, from a scratch combiner bench with ideal bias currents | -12.5 dBm | -13.3 dBm | -12.2 dBm | at least -14 dBm |
| output power, low range, same scratch bench | -17.4 dBm | -16.5 dBm | -17.2 dBm | at least -20 dBm |

The last two rows come from the combiner's scratch lock bench (ring, kalo_inject,
kalo_combiner and the board model, with the ring biased by ideal currents and
trimmed to 45 MHz by hand), described in doc/combiner.rst. They are not
sign-off figures.

## 2. Getting started

Two commands set everything up. The first runs the whole transmitter at the
typical corner in the high range (one tx bench run of 12.2 us, which with the
first-cut bias takes over an hour of one core), the second passes the tests
and signs off every configuration:

    make tx
    make test

`make test` flattens the top level, runs the measurement tests, then
`signoff run` whole on each configuration in `signoff/`, prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR. `bash .ci/run` installs
what the checks use and calls `make test`. The whole-IP benches (tx and
mismatch) live in `benches/whole_ip.toml` and run only from `make tx` and
`make mismatch`, because they do not fit in CI yet. Other targets run one bench at one corner (`make ring
CORNER=ss_cold`, `make mismatch`, `make bias_start`, `make bias_trim`) or
record the trim sweep (`make trim`, which writes `trim/codes.csv`).

A clean clone passed `bash .ci/run` (SIGNOFF OPEN, both planted faults
caught) in 940 s of wall time on 8 cores. The whole-IP benches are not part
of that time.

## 3. Tools

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11
with numpy and pytest, and `signoff`, the sign-off tool installed on the
machine. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## 4. Contents

This table lists where each part lives.

| Path | Contents |
|---|---|
| circuits/ | one block a file: kalo_bias, kalo_stage, kalo_ring, kalo_inject, kalo_combiner, and the top level kalo_tx |
| benches/ | ngspice decks and command benches (tx, mismatch, ring, bias_start, bias_trim, inject) and the board model |
| kalo/ | the waveform measurement (numpy) and the bench helpers |
| trim/ | the recorded trim sweep, its conditions and its generator |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement tests and the planted faults |
| doc/ | block descriptions, the design review and one note per design failure |
| runs/ | records of runs that are too long for CI |

## 5. Status

This is the first cut of the whole circuit, on the schematic. Every block is
transistors, and the whole IP locks and flips phase at the typical corner.
Nothing is drawn yet, and no block has been tuned past a first cut. What is
not met, or not built, is listed with its reason in `signoff/pending`, which
`make test` prints after the sign-off. The largest misses are listed below.

- The trim range of kalo_bias does not reach 45 MHz at ss_cold: with the
  combiner's load the ring runs at 40.7 MHz at the highest code, so the tx
  bench has no recorded code there and every tx row is unmet at ss_cold.
- The vdd/2 crossings of each rail alternate by about 6 degrees, and the
  injected stage turns the reference's 50 % duty cycle into a half-cycle
  difference of several degrees (doc/failures/ring-edge-asymmetry.rst). The
  edge spacing, the 45 MHz spur and the flip settling read far outside
  their limits.
- kalo_bias takes up to 6 us from the supply ramp to settle, so the tx,
  mismatch and ring benches open their windows 7 us after the ramp rather
  than 1 us. With the transistor bias a whole-IP transient took about
  8 CPU minutes for each microsecond (a 1.2 us run of the tx deck at tt took
  9.8 minutes of one core, 27,800 time points), four times the budget of 2,
  so the tx and mismatch benches are not in CI and every row that reads them
  stands in `signoff/pending`. With a stand-in bias of ideal currents the same
  deck ran at 2.0 CPU minutes per microsecond.
- The trim law spans 1.77:1 against 2:1, and the real-number model, the
  drawn core and the datasheet are not built.
