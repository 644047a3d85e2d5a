================================================
Trim DAC switching disturbing its gate line
================================================

1. Failure
==========

With drain-side series switches that simply opened and closed each trim
branch, bias_trim at tt reported three reversals, a mid-segment step of
3.2 % and settling times up to 860 ns. Codes 12, 16 and 20 came out below
their predecessors.

2. Cause
========

A branch whose switch opens lets its drain float to vdd, so the device
moves from saturation to zero drain voltage and its gate charge changes by
a sizeable share of W L Cox. That charge lands on the shared gate line (ps),
which carries about 15 pF of DAC gates and is held only by the 1.9 uA
reference diode. Its time constant is near 1 us, so every code change
shifted all three DAC outputs for several microseconds. An earlier version
that took the fine steps from a second gate line at one eighth of the
current was worse, because that line's time constant was several
microseconds.

3. Fix
======

Every DAC branch now conducts all the time and a pair of pfet switches
steers it either to the output or to vss. No DAC device changes state, so
the gate line stays still. In the first version with steering, bias_trim
at tt settled within 0.28 us with no reversal, and the final block
settles within 0.34 us at tt and 0.42 us at the slowest crossing. The cost
is the current of the unused branches, about 50 % more DAC current, which
is the main reason the block draws 93 uW at tt instead of 60 uW.
