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

Open for the budget. The remaining levers are fewer devices in kalo_bias
(its decoder and steering switches are most of it), in the combiner
buffers, and fewer device fingers in the drawn core.

The sign-off of commit 730139b took about 8,770 s on 8 cores, past the
7,200 s in which CI must finish: 6,443 s for the rows and 2,104 s for the
planted faults, where the fault on the range switch reran the model bench
(about 17 minutes) at each corner, the third after the first two. The
benches were then shortened and their independent runs set side by side:

- tx: each code of the pair has its own 2.3 us run, and the two run at
  once. The lock window is counted on the ring's stage-0 difference, so
  the data toggles lie inside it, and the ring starts near its lock point,
  so the window opens at 0.3 us. The bench simulates 4.6 us in place of
  6.4 us.
- mismatch: the ring starts near its lock point, probes settle for 0.2 us
  and read 0.2 us, and the measured windows are 0.3 us and open at least
  0.5 us after the last code step. A sample simulates at most 2.9 us in
  place of 4.15 us.
- model: the tank, the combiner current, the lock range and the transistor
  run go at once, and the two lock-range walks run side by side.
- ring: the free-running codes, the locked codes, and the walks with the
  starts run side by side, and the supply-ramp start became its own bench
  (``ring_ramp``), which no row reads.

The sign-off of commit 2372ce8 then took 5,199 s on 8 cores, 4,407 s for
the rows and 712 s for the faults, with the same figures within a few
hundredths of a dB and a few mV, except where a window or the search moved:
the mismatch samples' chosen codes and edge errors, and the stress at the
data toggles. A whole-IP transient read 6.6 to 7.4 CPU minutes for each
simulated microsecond with eight benches sharing the cores.

With the drawn core's capacitance-only extraction in every whole-IP bench
(924 capacitors and 314 device fingers in place of 180 devices), the tx
bench reads 6.0 to 6.7 CPU minutes for each simulated microsecond in the
sign-off run of commit 730139b, about 40 % more than on the schematic.

The sign-off run of commit 69b0a92, after the trim DAC was halved and the
edge buffers made lighter (doc/failures/tx-power-wire-loads.rst), took
1,943 s on 8 cores, 1,683 s for the rows and 224 s for the faults, and the
tx bench read 2.7 to 2.9 CPU minutes for each simulated microsecond. The
cause of the drop from 6.6 to 7.4 has not been measured, so the budget of
1 stays open.
