.. ------------------------------------------------------------------------
.. comb-ring-trim.rst
.. Combiner power lost to a detuned ring
.. ------------------------------------------------------------------------

============================================
Combiner output power lost to a detuned ring
============================================

1. Symptom
==========

The first lock run of kalo_combiner at tt (8 um stacks, twenty-four tail
units, schematic) gave -17.2 dBm. The ring was biased with 85 uA of starving
current, the value used with plain 30 fF loads. In one reference cycle the
tail pulses were 1.7 to 2.6 ns apart instead of 2.47 ns, and one pulse was
missing.

2. Cause
========

The 8 um stacks load each ring node less than 30 fF, so the free-running ring
ran at 49.8 MHz. The injected stage absorbs the whole detuning, its delay
grows by most of a stage, and the stack pulses bunch.

3. Fix
======

The starving current is set, at each corner, to the value at which the
free-running ring with the combiner load runs at 45 MHz. For the 8 um stacks
this was 75 uA at tt, and the same lock run then gave -13.3 dBm. Every
combiner figure is taken at that current, and the trim table must be recorded
with the combiner load in place.
