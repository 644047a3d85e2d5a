.. ------------------------------------------------------------------------
.. comb-spur-stage0.rst
.. 45 MHz spur from the injected stage's edge shape
.. ------------------------------------------------------------------------

==================================================
45 MHz spur from the injected stage's edge shape
==================================================

1. Symptom
==========

With symmetric limited injection in kalo_ring and the unbuffered combiner
(AND stacks of 20 um on the ring nodes), a scratch lock run at tt left a
45 MHz sideband of -28.3 dBc at the load with data 0 and data 1, at
-12.2 dBm. The differential ring crossings were within 0.77 degrees of their
grid and the single-ended vdd/2 transitions within 2.9 degrees. The run was
on the schematic, with the ring biased by ideal currents (102.8 uA, free
running 1 % below 45 MHz), tail units at 10.7 uA and the board model. No kept
bench has run it.

2. Cause
========

The outputs of stage 0 have a different shape from the other sixteen. The
injection current changes direction at each reference edge, so p0 starts to
fall, stays near 1.5 V for about 4 degrees of the reference, and then falls
faster than any other output. Its rise is steeper as well. n0 does the same
in mirror. The differential crossing of stage 0 stays on its grid, but the
AND stacks sense each rail at an nfet threshold above the tail node.

The stack whose lower gate is p0 (stack 8 of the p leg, and stack 8 of the
n leg on n0) keeps conducting while p0 sits near 1.5 V. Its pulse is
12.2 degrees wide at half height against 7.7 to 8.2 degrees for the other
eight, carries 19 % more charge, and its centroid falls about 4 degrees of
the reference late. One displaced pulse in nine gives a 45 MHz sideband of
-21 dBc in the leg current, which the tank turns into -28 dBc at the load.

3. Fix
======

Each stage gets a regenerating buffer between the ring and the stacks: an
inverter on p\ *k*, an inverter on n\ *k* and a cross-coupled latch of half
their strength, all at minimum length. The two outputs flip together at the
differential crossing and reach the rails within about 0.3 ns, so every
stack sees the same gate waveform. In the same lock run, with the ring
current set again for the lighter node load (59.5 uA), the sideband fell to
-49.5 dBc with data 0 and -49.4 dBc with data 1, at -12.5 dBm.

In the clean-clone run of .ci/run the tx bench read -53.1 dBc at tt,
-42.8 dBc at ss_cold and -51.8 dBc at ff_hot in the high range (worse data
value), and the eight mismatch samples at tt read -47.9 to -33.4 dBc
(schematic).

A first attempt used long-channel buffer inputs (L of 2 um, about 7.4 um2
of gate on each node, so that the ring kept its load and its starving
current near 93 uA) followed by a second inverter. The buffer then took 20 to
28 degrees of the reference to respond, its delay followed the input slope,
and the edges of stage 0 came out 3.9 degrees early. The sideband stayed at
-30 to -34 dBc and the output power fell to between -16.6 and -20 dBm. A
buffer must be fast against the stage delay for the crossing to decide its
timing.
