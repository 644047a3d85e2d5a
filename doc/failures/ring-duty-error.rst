.. ------------------------------------------------------------------------
.. ring-duty-error.rst
.. Reference duty error reaching the ring edges
.. ------------------------------------------------------------------------

=============================================
Reference duty error reaching the ring edges
=============================================

1. Failure
==========

With symmetric limited injection at 0.3 of the stage current, the ring
bench at tt (schematic, kalo_bias, codes 13 and 14 from the ring sweep)
read a differential edge error of 1.30 degrees at 49 % and 1.63 degrees
at 51 % reference duty against rows of 1.0 degree, from 0.70 degrees at
50 %. That was with the first combiner, whose stacks loaded the ring
nodes directly.

With the regenerating buffers of kalo_combiner and the rescaled kalo_bias,
the ring bench at tt (schematic, benches/ring.py of revision 7508729 with
``--codes 13 12``, the pair of the ring sweep) still missed both rows. The
figures are given in the table below.

===================================== =========== =============
Figure (tt)                           0.3 limiter Limit
===================================== =========== =============
edge error at 50 % duty               0.59
edge error at 49 % duty               1.00        at most 1.0
edge error at 51 % duty               1.05        at most 1.0
lock range in d_free                  below -6.57
                                      to +3.93 %
lock margin of the pair               3.50 %      at least 1.0
start from three phases               269 ns      at most 500
===================================== =========== =============

2. Cause
========

The injection is a level, so the reference's high time sets how long p0
is pulled down and n0 pulled up in each cycle, and its low time the
reverse. A 1 % duty error moves each reference edge by 1.8 degrees, in
opposite directions, and leaves a net current of 2 % of the injection
current on each output of stage 0. Stage 0 passes part of that to its
two differential crossings, and the error adds to the floor of the
injected stage at 50 %. Both parts grow with the injection current.

3. Fix
======

The limiters were reduced from 0.3 to 0.2 of the starving devices (xdl
from 6 to 4 um, xul from 18 to 12 um, on every node). The ring bench at
tt (schematic, current benches/ring.py with ``--codes 13 12``) gave the
figures in the table below.

===================================== =========== =============
Figure (tt)                           0.2 limiter Limit
===================================== =========== =============
edge error at 50 % duty               0.35
edge error at 49 % duty               0.60        at most 1.0
edge error at 51 % duty               0.65        at most 1.0
lock range in d_free                  -4.56 to
                                      +2.43 %
lock margin of the pair               2.00 %      at least 1.0
start from three phases               402 ns      at most 500
===================================== =========== =============

Both duty rows now pass with 0.35 degrees to spare. The lock range is
7.0 % wide, so two adjacent codes 3 % apart still lie 1 % or more inside
it. The start from the worst phase is slower with the weaker injection
and has been run at tt only. The recorded codes were found with the 0.3
limiters and must be recorded again. A duty range of 45 to 55 % still
needs a duty-cycle corrector in kalo_inject (a slow loop that holds inj_p
at 50 % from the mean of inj_p and inj_n).
