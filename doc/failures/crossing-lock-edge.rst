.. ------------------------------------------------------------------------
.. crossing-lock-edge.rst
.. Code slips at slow process and high supply
.. ------------------------------------------------------------------------

===========================================
Code slips at slow process and high supply
===========================================

1. Failure
==========

In the tx bench at slow process, 1.98 V and -20 C with high passives
(``make crossings_tx``, runs/crossings_tx.md, extracted core), code 22 of
the recorded pair 22 and 23 slips 8 times in its 2 us lock window, in both
ranges, so the lock row misses there. Code 23 holds lock, and the other
three crossings meet the row at both codes.

2. Cause
========

The recorded sweep (runs/trim_sweep.md) puts code 22 at +1.91 % of
free-running detuning at this crossing, near the upper end of the lock
range, and found it locked in the ring bench, where the combiner's data
is held still. The tx bench runs the whole transmitter with its data
toggles, and there the code falls outside the lock range. Why the two
benches disagree, and the lock range at this crossing, have not been
measured.

3. Fix
======

With the wire load estimates of kalo_combiner and the law scaled again
(doc/failures/tx-power-wire-loads.rst), the sweep puts code 22 at +1.20 %
at this crossing, and in ``make crossings_tx`` at commit ca1cd0d both codes
of the pair 22 and 23 hold lock in both ranges (runs/crossings_tx.md). The
cause of the disagreement between the two benches has not been measured,
so the margin of the recorded pairs at the crossings stays open. The recorded pair
must keep a margin to the lock range at every crossing, as the own row
lock_margin asks at the sign-off corners, which means a lock-range walk at
the crossings and, where the coarse trim steps leave no pair with margin,
finer steps in that segment of the trim law (trim_coarse_steps).
