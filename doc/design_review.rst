.. ------------------------------------------------------------------------
.. design_review.rst
.. Findings of the plan reviews and their coverage
.. ------------------------------------------------------------------------

=========================
kalo-edge design review
=========================

1. First review of the plan
===========================

The plan was reviewed before any circuit was designed. The table below
keeps each finding with its failing case, its severity, the fix that the
design carries and the test or run that covers it. Bench names refer to
``signoff/kalo_tx.toml``; rows marked *own* are rows of that file rather
than of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A match that presents 3 to 4 kohm needs over 1 pF of series
       capacitance, so 220 nH resonates near 306 to 352 MHz and -14 dBm
       fails at every corner.
     - high
     - Board model with a 0.1 pF pad, C1 near 0.5 pF and a small C2, about
       12 kohm from the match (``benches/kalo_board.spice``). The IP's rf
       node stays under 0.1 pF.
     - Rows pout_high and pout_low on the tx bench at tt, ss_cold and
       ff_hot.
   * - 2
     - A low range at 120 uW against 420 uW is 10.9 dB down, so it gives
       -21 to -25 dBm at the slow corner.
     - high
     - Two identical tail halves behind identical switches, so the low
       range has exactly half the high range's current.
     - Row pout_low at every corner. The stretch row power_low_stretch is
       printed.
   * - 3
     - A trim search with the reference held low leaves one driven
       injection device on, which shifts the period by 0.7 to 3.7 %.
     - high
     - Free-running runs happen only in the ring bench, with the injection
       gates tied to vss. No bench holds the reference low.
     - ``benches/ring.py`` (free session), ``benches/mismatch.py``, and the
       known-answer tests ``test_detuning_*`` in ``tests/test_measure.py``.
   * - 4
     - A binary 5-bit trim with 1.2 % steps spans 1.45:1 against a 2.1 to
       2.4:1 spread.
     - high
     - Segmented trim law in ``kalo_bias`` (trim[4:3] pick a segment,
       trim[2:0] step in it) fitted to the measured spread.
     - Own rows on the bias_trim bench (span, steps, order, settling), the
       recorded sweep ``trim/codes.csv`` from ``make trim`` over the
       corners and crossings, and the lock rows.
   * - 5
     - Small core devices move the whole ring by 2.6 to 4 % (1 sigma), so
       the recorded code and its neighbours miss lock.
     - high
     - Core and mirror devices sized for at most 1 % (1 sigma) of ring
       frequency. The mismatch bench walks from the recorded code and
       bisects all codes only when the first run does not lock.
     - Rows edge_spacing and spur on the mismatch bench (8 samples), which
       prints each sample's code.
   * - 6
     - The edge budget left out the random walk over eight stages and the
       switching devices, so 99 % of 8-sample sets fail 1 degree.
     - high
     - Starving devices sized for 0.3 % current match, switching nfet of
       2.3 um2 and pfet of 7 um2 in ``kalo_stage``.
     - Row edge_spacing with 8 samples.
   * - 7
     - A stress limit over any two terminals fails by construction at the
       cascode, and an untrimmed tail would push it past 2 V.
     - medium
     - vstress_max covers abs(Vgs), abs(Vgd), abs(Vds) and abs(Vgb) of
       every device, drain junctions apart. vbtail is mirrored from the
       trimmed branch.
     - Own row stress on the tx bench at every corner and in both ranges.
   * - 8
     - No short bench could catch an open trim branch, and the CI budget
       left out the fault reruns.
     - medium
     - Own rows on the bias_trim bench, and the fault aimed at them.
     - ``[[fault]]`` trim_branch_open in ``signoff/kalo_tx.toml``. The CI
       wall time is measured and given in the README.
   * - 9
     - A 2.7 us mismatch sample is shorter than the bias needs to settle
       after a trim change with several pF on vbp.
     - medium
     - One ngspice session per sample with at least 0.5 us of settling
       after every trim step, and vbn and vbp settling to 0.1 % within
       0.5 us.
     - ``benches/mismatch.py``, and the own row trim_settle on the
       bias_trim bench.
   * - 10
     - A starved ring at a fixed current slows as vdd rises, so fast
       process at 85 C and 1.62 V is the frequency extreme, outside the
       three CI corners.
     - high
     - The crossings are run once and recorded, and ``trim/codes.csv`` is
       keyed by process, vdd, temperature and resistor corner.
     - ``trim/sweep.toml`` (crossing corners) and ``make trim``, which
       records the codes in ``trim/codes.csv`` and ``runs/trim_sweep.md``;
       ``make crossings`` (``corners/crossings.toml``), which runs the bias
       and injection benches at the four crossings and writes
       ``runs/crossings.csv``; ``make crossings_tx``
       (``corners/crossings_tx.toml``), which runs the tx bench there with
       the drawn core and writes ``runs/crossings_tx.csv``. The spread is
       recorded in ``runs/bias_spread.md``. Open where a crossing misses a
       row: the injection skew at two crossings, and the lock at code 22 at
       slow process, 1.98 V and -20 C (signoff/pending key crossings).
   * - 11
     - Codes recorded on the schematic are several steps off after
       extraction, since one step is about 0.4 fF of a ring node.
     - medium
     - The sweep is recorded again on the extracted core, and the
       starving current is scaled in kalo_bias for the drawn node load.
     - ``make trim`` with ``trim/sweep.toml`` on the extracted core
       (``runs/trim_sweep.md``); the drawn core's node wiring is in
       doc/layout.rst.

2. Second review of the plan
============================

A second reading of the plan and the specification raised four cases.
Each is kept below with what the design does about it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Case
     - Status
     - Fix or reason
     - Covered by
   * - 1
     - Outer trim steps of up to 3.6 % can leave a detuning of 1.8 % at
       ss_cold or ff_hot, which at about 0.8 degrees per 1 % is over the
       edge row before any mismatch.
     - open
     - The outer steps are now at most 3 %, but the recorded pairs at
       ss_cold and ff_hot still lie in them, and at ff_hot code 6 sits
       2.7 % from the best point with 2.7 degrees of edge error. The
       mismatch samples run at tt only. Holding the row there needs a
       narrower spread over the corners, so that the fine steps reach
       them.
     - signoff/pending key edge_spacing_corners; runs/trim_sweep.md.
   * - 2
     - A mismatch sample trimmed from internal stage delays gets a code
       that no user could find from the pins.
     - fixed
     - The mismatch bench chooses each sample's code from the pins only:
       from the recorded code it keeps the code with the smallest 45 MHz
       sideband at rf, in at most four probes, and stops a walk at a code
       that slips. The detuning from the internal nodes is printed for
       information and chooses nothing. The README gives the same
       procedure to the user.
     - ``benches/mismatch.py`` (figures code, code_steps, probes), rows
       edge_spacing and spur with 8 samples.
   * - 3
     - Each data value uses its own leg of nine stacks, so a spur measured
       with data static on one leg says nothing of the other.
     - fixed
     - Each mismatch sample is measured with data at 0, then data is
       toggled, the output settles for 0.2 us, and it is measured again.
       The worse spur and edge error are reported. The tx bench does the
       same for output power, spur and supply power.
     - ``benches/mismatch.py`` (spur_data0_dbc, spur_data1_dbc) and
       ``benches/tx.py`` (pout_data0_dbm, pout_data1_dbm).
   * - 4
     - The reference duty cycle has no tolerance, yet a 52 % clock shifts
       alternate injection edges by 222 ps.
     - open
     - The ring bench runs 49 % and 51 % duty at tt under own rows of
       1 degree. With the limiters at 0.2 of the stage current they hold;
       at 0.3 they missed (doc/failures/ring-duty-error.rst). The range of
       45 to 55 % needs a duty-cycle corrector in kalo_inject, and the
       mismatch bench has not run at the duty limits.
     - Own rows duty49 and duty51 on the ring bench; signoff/pending key
       ref_duty_cycle.

3. Review of the first cut
==========================

The first cut was read, simulated on the schematic and run through CI. The
findings keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Unlimited level injection clamps stage 0 (205 uA against a 99 uA
       starved pull-up), so the reference duty cycle goes straight into
       the edges: 8.3 degrees single-ended, 1.5 degrees differential and
       -15 dBc at tt.
     - high
     - Symmetric limited injection in ``kalo_stage``: every node carries a
       pull-down and a pull-up, each in series with a limiter at 0.2 of
       the starving device, and only stage 0's are driven. Edges are taken
       on the 18 differential crossings.
     - Rows edge_spacing and spur (mismatch bench, 8 samples). Own rows on
       the ring bench: lock_margin, start_phase, duty49 and duty51.
   * - 13
     - A whole-IP transient could not run in CI: the bias was 292 of 503
       devices, needed 3 to 6 us to settle and cost 2.9 to 7.5 CPU minutes
       per microsecond.
     - high
     - ``kalo_bias`` cut to 114 devices. ``.option klu``, on-die
       decoupling in ``kalo_tx``, lead loss in the board model, and every
       whole-IP bench starts from the bias's operating point with the ring
       set by ``.ic`` near its lock point and opens its windows at 0.3 us.
     - tx and mismatch benches in ``signoff/kalo_tx.toml`` at every corner
       (cpu_min_per_us and cpu_min printed). Own row bias_settle on
       bias_start for the start from a ramp.
   * - 14
     - The trim law missed range and resolution: at ss_cold code 31 ran at
       40.7 MHz, and tt sat in an outer segment with 2.1 % steps.
     - high
     - New segmented law: codes 8 to 19 in fine steps of at most 0.6 %
       around the typical need, coarse steps of at most 3 % elsewhere.
       The recorded codes come from locked runs with the combiner load.
     - Own rows on bias_trim (order, span, steps, settling), the lock row
       at every corner, ``trim/codes.csv`` from ``make trim``.
   * - 15
     - The combiner had no window between output power and stress (ring
       nodes at 2.12 V and kalo_inject at 2.25 V at ff_hot, -18.2 dBm at
       ss_cold).
     - high
     - On-die decoupling holds die vdd. The rest (tail that holds the
       swing over corners, ring overshoot) belongs to the closing of the
       corners.
     - Rows pout_high and pout_low at every corner, own row stress on the
       tx bench at every corner and range.
   * - 16
     - Benches read better than the chip: exact 50 % reference, data 0
       only, bisection on an unsettled bias, trim settling counted in gate
       voltage.
     - medium
     - Duty rows at 49 % and 51 %. tx and mismatch measure both data
       values and report the worse. Codes from locked runs. trim_settle
       counted in replica current.
     - Ring bench duty rows, tx bench (pout, spur, pdd on both data
       values), bias_trim row trim_settle.
   * - 17
     - The measurement returned numbers for windows past the end of the
       record.
     - high
     - Every windowed function raises an error when its window is not
       inside the record.
     - Known-answer tests with truncated records in
       ``tests/test_measure.py``.
   * - 18
     - settle_ns charged the next toggle's disturbance to the previous
       toggle.
     - medium
     - The settle window ends 10 ns before the next event, which the bench
       names (next toggle or code step).
     - Known-answer test with two close toggles.
   * - 19
     - Output power read 0.15 dB low on 150 to 200 ps steps.
     - low
     - Measured windows use a 50 ps maximum step.
     - Known-answer tests on 50 ps and 200 ps grids; TMAX in
       ``benches/tx.py`` and ``benches/mismatch.py``.
   * - 20
     - The README claimed a whole-IP lock and flip that no run had made.
     - high
     - Every figure in the README names its run.
     - Row function_tt on the tx bench in CI.

4. Review of the revised plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A pull-down pulse corrects a slow ring only, so the faster code of
       a straddling pair fails to lock at a slow or fast corner.
     - high
     - Injection acts on both half cycles and both outputs, so it corrects
       both ways. The lock range is measured both ways.
     - Own row lock_margin on the ring bench, row lock at every corner.
   * - 22
     - One-way injection has a dead zone where an unlocked ring drifts for
       microseconds, and slips read 0 for a drift short of a full turn.
     - high
     - slips reads at least 1 when the carrier phase wanders more than 90
       degrees from its mean. The worst start phase is simulated. The
       mismatch search stops at a code that slips.
     - Known-answer drift test in ``tests/test_measure.py``, own row
       start_phase on the ring bench, ``benches/mismatch.py``.
   * - 23
     - One correction per reference cycle swings the carrier phase by
       about 5 degrees per 1 % of detuning, so flips fail above 1.9 %.
     - high
     - Coarse steps of at most 3 % leave at most 1.5 % of residual
       detuning. Flips are toggled at both codes of the pair.
     - Row flip_settle at every corner (tx bench toggles at both codes).
   * - 24
     - A fine region of 2 % either side is only 2 sigma of the bias
       mismatch.
     - high
     - The fine region covers at least 3 % either side of the typical
       need.
     - bias_trim figures fine_low_pct and fine_high_pct; edge_spacing and
       spur with 8 samples.
   * - 25
     - The mismatch probes and the 50 ps step cap broke the CPU budget.
     - medium
     - At most four probes of 0.3 us, started at the recorded code.
     - cpu_min printed by the mismatch bench; CI wall time in the README.

5. Scratch studies of injection
===============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Of four injection schemes, one-edge pulses idle near zero
       detuning, a shorting switch has two lock states 187 degrees apart,
       and level injection at 0.6 of the stage current leaves -19 dBc at
       the load.
     - high
     - Current-limited injection on both half cycles.
     - Ring bench rows, spur and edge_spacing.
   * - 27
     - Symmetric limited injection at 0.3 locked from -2.74 to +2.96 %
       within 0.32 us, but left a 0.70 degree floor, -28 dBc at the load
       and 0.65 degrees per 1 % of duty error.
     - high
     - Adopted as the injection, with the limiters at 0.2 of the stage
       current, which halves the duty error, and regenerating buffers in
       the combiner that take the spur off the injected stage's edge shape
       (``doc/failures/ring-duty-error.rst``,
       ``doc/failures/comb-spur-stage0.rst``).
     - Ring bench rows, spur and edge_spacing, duty rows.

6. Supply power with wire loads
===============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - With 5 fF on each core-to-combiner route, power_high read
       0.934 mW at tt.
     - high
     - Wire loads on every combiner net, half-current trim DAC, lighter
       edge buffers, law rescaled.
     - Row power_high at the worse code (tx bench).

7. Mismatch records at the corners
==================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Spur misses of -28.8 and -20.0 dBc (make mismatch_corners,
       extracted) were read out of lock; the 90 degree count passes slow
       slips.
     - medium
     - Misses withdrawn; datasheet section 4 states the probe's limits.
     - Open: pending row mismatch_lock_check.
