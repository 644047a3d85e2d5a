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
reads a differential edge error of 1.30 degrees at 49 % and 1.63 degrees
at 51 % reference duty against rows of 1.0 degree, from 0.70 degrees at
50 %. The rows are missed by 0.30 and 0.63 degrees.

2. Cause
========

The injection is a level, so the reference's high time sets how long p0
is pulled down and n0 pulled up in each cycle, and its low time the
reverse. A 1 % duty error moves each reference edge by 1.8 degrees, in
opposite directions, and stage 0 passes part of that to its two
differential crossings, 0.6 to 0.9 degrees for each 1 % at tt. The error
adds to the floor of the injected stage (0.70 degrees at 50 %).

3. Fix
======

Not fixed. Only the chosen scheme at 0.3 of the stage current was run
on the ring bench, so no change has been tried on it yet. The duty rows
need a duty-cycle corrector in kalo_inject (a slow loop that holds inj_p
at 50 % from the mean of inj_p and inj_n). A weaker injection would trade
lock range for duty error and has not been run.
