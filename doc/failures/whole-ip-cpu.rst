.. ------------------------------------------------------------------------
.. whole-ip-cpu.rst
.. Whole-IP transient over its CPU budget
.. ------------------------------------------------------------------------

=======================================
Whole-IP transient over its CPU budget
=======================================

1. Failure
==========

A whole-IP transient is budgeted at 1 CPU minute for each simulated
microsecond. The tx bench prints the figure it reached as cpu_min_per_us,
which read 4.5 to 5.2 in the clean-clone run of .ci/run, four to five times
the budget, and a mismatch sample of 3.6 to 4.2 us took 16.8 to 22.0 CPU
minutes. The tx and mismatch benches together take about five CPU hours
in CI instead of about one.

2. Cause
========

The run is bound by device evaluation. With a 50 ps maximum step in the
measured windows, ngspice takes about 20,000 time points for each
microsecond and about three Newton iterations at each, and every iteration
evaluates all of the IP's BSIM4 devices. Nearly all of the run lies in
measured windows (two 2 us lock windows, the data-1 window and the four
flips), so a coarser step outside them would save little.

The IP flattens to 450 devices (make build). kalo_bias (114) is static for most of the
run but is still evaluated at every iteration. The buffers that took the
45 MHz spur from -28 dBc to -43 dBc or below in the tx bench
(comb-spur-stage0.rst) added 72
devices to kalo_combiner, and every ring node carries its injection pair
and limiters so that the loading stays even.

3. What was tried
=================

``.option klu``, on-die decoupling and the lead loss of the board model
are in every whole-IP bench, and each starts from the bias's operating
point with the ring set by ``.ic``, which removed the bias's start-up from
every run. Shortened copies of the tx deck (0.3 us, scratch, not kept)
showed that looser abstol and vntol or gear integration change the time by
less than 10 %, and that a bias of ideal sources in place of kalo_bias
would save about 40 %, which the specification does not allow.

4. Fix
======

Open. The remaining levers are fewer devices in kalo_bias (its decoder and
steering switches are most of it) and in the combiner buffers.

With the drawn core's capacitance-only extraction in every whole-IP bench
(924 capacitors and 314 device fingers in place of 180 devices), the tx
bench reads 6.0 to 6.7 CPU minutes for each simulated microsecond in the
sign-off run of commit 730139b, about 40 % more than on the schematic.
