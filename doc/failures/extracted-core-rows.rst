.. ------------------------------------------------------------------------
.. extracted-core-rows.rst
.. Ring rows missed on the extracted core
.. ------------------------------------------------------------------------

======================================
Ring rows missed on the extracted core
======================================

1. Symptom
==========

In the sign-off run of commit 730139b, the first with the drawn core
extracted in every whole-IP bench, three own rows of the ring bench that
the schematic had met were missed. At tt the edge error read 1.25 degrees
at 49 % reference duty and 1.48 degrees at 51 % (rows duty49 and duty51,
at most 1.0), against 0.60 and 0.65 degrees on the schematic. At ff_hot
the lock margin read 0 % (row lock_margin, at least 1.0 %), against 2.0 %.

2. Cause
========

At tt the ring bench measures at the recorded pair's first code, 11,
which reads 0.82 degrees at 50 % duty, while code 10 reads 0.43 degrees.
The sweep on the extracted core put the best point nearer code 11, which
the ring bench's locked runs do not bear out; why the two disagree has
not been looked into. The duty error adds to that base. At ff_hot the
scaled starving current puts the pair at codes 1 and 2 in the coarse lower
segment of the trim law, and code 1 runs free at +2.93 %, on the upper end
of the walked lock range.

3. Fix
======

The sweep's best-point scan stopped at -0.5 % of free-running detuning,
while the typical best point lies below it, so the parabola through its
lowest points could not find it. The scan now walks on downward while its
lowest point is the smallest error (benches/ring.py). With that scan, the
wire load estimates and the law scaled again
(doc/failures/tx-power-wire-loads.rst), the pair at tt is 10 and 11 with
code 10 first, and the sign-off run of commit 6e87569 read 0.62 degrees
at 50 % duty, 0.82 at 49 % (row duty49 met) and 1.01 at 51 % (row duty51,
still missed). At ff_hot code 1 now runs free at +2.14 % and the lock
margin reads 1.0 % (row lock_margin met, 1.0 % at ss_cold too). duty51
stands in signoff/pending, and the reference duty range waits for the
duty-cycle corrector (key ref_duty_cycle). The coarse steps at ff_hot stay
open (key trim_coarse_steps).
