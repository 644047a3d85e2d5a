.. ------------------------------------------------------------------------
.. comb-cascode-stress.rst
.. Cascode drain-source stress at tt
.. ------------------------------------------------------------------------

===============================================
Cascode drain-source voltage above 1.98 V at tt
===============================================

1. Symptom
==========

With 16 um stacks and twenty-four tail units, the lock run at tt (schematic)
gave -11.6 dBm, and xcas saw 2.11 V from drain to source at the rf peak. At
ss_cold the same design saw 1.95 V.

2. Cause
========

At the rf peak the selected leg is idle, and cs stops about one threshold
below vdd (0.69 V at tt and 0.77 V at ss_cold, with DIBL and body effect).
The cascode therefore sees the peak swing above vdd plus that threshold. The
swing at tt was larger than at ss_cold, since the stacks are stronger there,
although the tail current is lower.

3. Fix
======

The swing at tt was brought down by fewer tail units. Twenty units gave
2.03 V, and eighteen gave 1.97 V but left ss_cold at -13.6 dBm. Wider stacks
(20 um) raise ss_cold more than tt, so twenty units became sixteen. The final
design gives 1.96 V at tt and 1.91 V at ss_cold, with -13.3 dBm at ss_cold.
The margin to 1.98 V is small and limits the power at ss_cold to about
-13 dBm with this cascode.
