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

Not fixed. The three rows stand in signoff/pending. The sweep's choice of
the best point must be checked against the ring bench's locked edge error
at both codes, and the trim law needs finer steps where ff_hot now lies
(signoff/pending keys trim_coarse_steps and ref_duty_cycle).
