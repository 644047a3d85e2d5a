.. ------------------------------------------------------------------------
.. tx-power-wire-loads.rst
.. High-range supply power with route loads
.. ------------------------------------------------------------------------

=========================================
High-range supply power with route loads
=========================================

1. Failure
==========

The high range drew 0.896 mW at tt (tx bench, extracted core), 0.4 %
under the 0.9 mW of row power_high, while no switching net of
kalo_combiner carried a wire load and the eighteen ring nets between the
drawn core and the edge buffers carried none either. With estimated loads
on those nets (5 fF for each 50 um route from a core port to its buffer,
and the combiner's own nets as listed in doc/combiner.rst), ``make trim``
moved the typical pair from codes 10 and 11 to 19 and 20, found no pair
at ss_cold (code 31 still ran free at +2.98 %), and ``make tx`` at tt read
0.934 mW at code 20 and 0.924 mW at code 19 (commit 170fbbd, extracted core
with the other blocks schematic).

2. Cause
========

The loads slow the ring, which needs about 7 % more starving current at
the typical best point (the two records of ``make trim``). The trim moved
up by nine codes, and
kalo_bias's branches and the combiner tail, which follow the trimmed
current, rose with it. The margin of 0.4 % had no room for any route.
Two parts of the design drew power that the ring does not need. The trim
DAC, its unselected branches included, ran at twice the current that its
settling needs once the vbp branch carries more than the DAC, and the edge
buffers' inverters drew a crowbar current on the slow ring edges in
proportion to their width.

3. Attempts
===========

Each bias variant below was run through the bias_trim deck at tt with the
variant netlist, which is not kept (schematic). The figures are at code 16.

+---+------------------------------------------+-------------+-------------+
| # | Change                                   | trim_settle | bias power  |
+===+==========================================+=============+=============+
| 1 | DAC at half its fingers, vbp branch at   | 500 ns      | 119 uW      |
|   | 1.5 times the DAC current as before      |             |             |
+---+------------------------------------------+-------------+-------------+
| 2 | as 1, with xnp 2 um long to cut the vbn  | 460 ns      | 127 uW      |
|   | load                                     |             |             |
+---+------------------------------------------+-------------+-------------+
| 3 | as 1, with the vbp branch at 1.75 times  | 470 ns      | 127 uW      |
|   | the DAC current                          |             |             |
+---+------------------------------------------+-------------+-------------+

The first leaves no margin on the 500 ns of row trim_settle. The second
settles fastest, but an nfet mirror of another length from xnd moves the
pfet-to-nfet current ratio from 0.83 to 0.72 at ss_cold and 0.95 at ff_hot,
and the tail unit with it, so it was left out. The third is the netlist.

4. Fix
======

kalo_bias runs every DAC branch at half its fingers, xnd at half its width
and the vbp branch at 1.75 times the DAC current, and the scale of the law
was narrowed by a further 1.046 (1.38 in all) so that the typical best
point lies at codes 10 and 11 again. The edge buffers' inverters are
1.0/0.5 um and their latches 0.5 um pfets and 0.42/0.25 um nfets, which
keeps the latch at half of the inverter. The sweep was recorded again with
``make trim`` (runs/trim_sweep.md), and ``make tx`` at tt read 0.865 mW at
code 10 and 0.867 mW at code 11 (commit ca1cd0d, extracted core with the
other blocks schematic), 3.7 % under the row. bias_trim reads trim_settle
480, 477 and 489 ns at tt, ss_cold and ff_hot (schematic).
The 5 % margin of the plan is not reached. The bias draws about twice its
plan of 60 uW, because row trim_settle sets the current of its output
branches.

The eight mismatch samples at tt (``signoff sim signoff/kalo_tx.toml
mismatch --corner tt --at high_range=1 --samples 8``) read the edge errors
below. The listed figure of row edge_spacing, 1.50 degrees, came from the
netlists without wire loads.

========================================== ============== =================
Netlist                                    Edge error     Over 1 degree
========================================== ============== =================
without wire loads (sign-off of 2372ce8)   0.31 to 1.50   4 of 8
wire loads, law not scaled (170fbbd)       0.49 to 4.70   5 of 8
wire loads, this fix (ca1cd0d)             0.41 to 1.91   7 of 8
wire loads, this fix with the DAC at full  0.40 to 1.78   2 of 8
current (variant netlist, not kept)
========================================== ============== =================

The fix brings the loaded design from 4.70 back to 1.91 degrees, but not
to the figure of the unloaded netlists. Each sample's error follows its
locked detuning (0.04 to 1.71 % here), and the search from the pins,
which keeps the code with the smallest 45 MHz sideband, leaves that
detuning where it falls (doc/failures/mismatch-recorded-code.rst). Halving
the DAC raises the estimated bias mismatch by about 5 % (doc/bias.rst,
section 7), which is small against the spread between the two last rows,
so the half-current DAC was kept.

At the slow and fast corners (``make mismatch_corners`` at commit 51cd4bb,
runs/mismatch_corners.csv, extracted core) the edge errors read 1.03 to
2.82 degrees at ss_cold and 0.45 to 5.36 degrees at ff_hot, against 0.76
to 2.47 and 0.52 to 4.79 degrees without the wire loads. One sample at
each corner was measured out of lock: sample 8 at ss_cold before the ring
had locked again after the search's last code step, and sample 6 at ff_hot
at code 1, a code that slips. Their spur figures are therefore not those
of a locked transmitter (doc/failures/mismatch-out-of-lock.rst). A variant
with the edge buffers at their former sizes read 0.59 to 2.90 degrees at
ss_cold (variant netlist, not kept), so the lighter buffers do not cause
the edge errors. The loaded netlists before this fix have no pair at
ss_cold and were not run there.

5. Benches met on the way
=========================

The trim sweep's best-point scan ended at -0.5 % of free-running
detuning, and the first record of the fix put tt at codes 8 and 9 because
the typical minimum lay below it. The scan now walks on down while its
lowest point is the smallest error (doc/failures/extracted-core-rows.rst).
In the sign-off run of commit 6e87569 the model bench failed at ff_hot,
because the locked ring's carrier phase still crept by 2.1 degrees across
its combiner window of 0.42 to 0.6 us, more than the window's 2 %
agreement allows. The window now opens at 0.6 us, which the sign-off run
of commit 69b0a92 passed (extracted core). The planted fault
trim_branch_open no longer applied to the halved DAC and was made again
for it.
