.. ------------------------------------------------------------------------
.. mismatch-out-of-lock.rst
.. Mismatch figures read from a ring that was not locked
.. ------------------------------------------------------------------------

=====================================================
Mismatch figures read from a ring that was not locked
=====================================================

1. Failure
==========

The record of ``make mismatch_corners`` at commit 51cd4bb
(runs/mismatch_corners.csv, extracted core) gave -28.8 dBc of 45 MHz spur
for sample 8 at ss_cold and -20.0 dBc for sample 6 at ff_hot, and both
were listed as misses of the -30 dBc spur row. Neither was read from a
locked transmitter (datasheet, section 7).

2. Cause
========

The mismatch bench judges lock with measure.slips, which counts a slip
where the carrier's phase against nine times the reference wanders more
than 90 degrees from its mean within the window (doc/measurement.rst,
section 5). Its probes read 0.2 us and its measured windows 0.3 us, so a
carrier that drifts less than that within one window reads no slip.

- At ff_hot the probe of code 1 read no slip and the search kept it, but
  code 1 slips: the measured windows of the same run count 2 slips.
- At ss_cold the search ended back at code 30, and the measured windows
  opened 0.5 us after that step. Under mismatch the ring can run free for
  microseconds after a code step before the injection captures it. A
  replay of the bench's sequence for this sample (not kept) ran free for
  about 2.2 us after the step, drifting within 90 degrees in each window,
  so the bench counted no slip while it read the sideband.

3. Fix
======

The two spur figures are withdrawn as misses, and the datasheet marks
both samples out of lock (sections 4 and 7); the record holds no locked
figure for them. The bench is unchanged: its count can still pass a slow
slip or a ring that has not locked again, at tt as at the corners, and
this stands open in signoff/pending (mismatch_lock_check).
