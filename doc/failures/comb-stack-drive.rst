.. ------------------------------------------------------------------------
.. comb-stack-drive.rst
.. Combiner power short with narrow stacks
.. ------------------------------------------------------------------------

=========================================================
Combiner output power short at ss_cold with narrow stacks
=========================================================

1. Symptom
==========

With 8 um stacks and twenty-four tail units, the lock run at ss_cold
(schematic) gave -16.4 dBm against the -14 dBm row. A DC test of the same
path passed. With both gates of one stack at 1.35 V and rf at 0.5 V, the path
carried 229 uA of the 232 uA that the tail gives at rf = vdd.

2. Cause
========

The ring outputs take about 2 ns to swing, longer than the 1.235 ns stage
delay. A stack carries the tail current only while both gates are well above
the tail node plus a threshold, which at ss_cold is above mid-rail. The
conduction window was therefore shorter than one stage delay, the tail node
peaked at 0.17 V, and the tail units stayed in triode. More tail units alone
(thirty-two) gained only 1 dB.

3. Fix
======

The stacks were widened. With the trimmed starving current at each width,
ss_cold gave -14.2 dBm at 12 um, -13.7 dBm at 14 um, -13.0 dBm at 16 um and
-12.8 dBm at 24 um. A wider stack loads the ring more, so the trimmed ring
current, and the tail current with it, rises too. The final design uses
20 um stacks with sixteen units (section 4 of the combiner datasheet).
