.. ------------------------------------------------------------------------
.. duty-corrector-residual.rst
.. First duty-cycle corrector, residual skew
.. ------------------------------------------------------------------------

===============================================
First duty-cycle corrector left too much skew
===============================================

1. Symptom
==========

A first duty-cycle corrector for kalo_inject held inj_p within 0.3 % of
50 % for reference duties of 45 and 55 % at tt, ss_cold and ff_hot
(schematic, a duty bench of its own). With the loop closed the inject
bench read 6 ps of edge skew at tt, but 62 ps at ss_cold and 39 ps at
ff_hot against the 12 ps of row inject_skew, which the uncorrected block
meets. The step from 45 to 55 % overshot by 11.7 % at ss_cold, the start
after a 100 ns supply ramp took 486 ns there, and the block drew 33 uW at
tt against its share of 25 uW.

These figures come from runs of that design's own duty bench and of the
inject bench with it in place, through ``signoff sim``. Neither the design
nor its duty bench is part of the project as it stands, so the runs cannot
be repeated from it.

2. Cause
========

The corrector moved both edges of a slow ramp against an inverter's
threshold with a current set by an integrator. That integrator was a
source-degenerated nfet pair with 400 kohm source resistors, chosen to
keep it linear over the 45 MHz ripple of the averaged lines. The
degeneration left it with little DC gain, so the loop kept a standing duty
error of up to 0.28 % (62 ps), which the 12 ps budget of the half cycles
cannot take. Its averaging and integrating capacitors were MIM devices,
while the circuits use only nfet_01v8, pfet_01v8 and res_high_po. With
gate capacitors of the same value in their place the step at tt overshot
by 10.7 %.

3. Fix
======

Not fixed, and kalo_inject stays the uncorrected block, so the reference
duty range remains 49 to 51 % (signoff/pending, key ref_duty_cycle). The
next design needs an integrator with high DC gain, with the ripple taken
out by a second averaging pole instead of by degeneration, gate
capacitors throughout, and its stability shown by the step and the start
at every corner.
