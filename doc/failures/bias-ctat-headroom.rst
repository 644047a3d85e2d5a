====================================================
Temperature compensation that failed at low supply
====================================================

1. Failure
==========

The beta-multiplier core alone gives a current that rises with absolute
temperature (67 to 90 uA of starving current from -20 C to 85 C at tt in
an early version). With the ring running free at a fixed code, the
frequency then spread 1.85 : 1 over the corners and crossings
(runs/bias_spread.md), which is more than a segmented 5-bit law with
0.8 % and 3.6 % steps can cover. Two ways of adding a falling share
failed.

A resistor across the core diode (xm1) made the current rise faster with
temperature (1.76 : 1 instead of 1.34 : 1 over the range), and below about
1 Mohm it created a second stable state at a few tens of nA.

A separate threshold-referenced loop (a gate-source voltage across a
resistor, closed through a source follower) did not regulate at ss_cold:
the pfet diode needs about 1.14 V at -20 C, which left the follower with
no drain voltage at 1.62 V, and the loop current fell to 0.18 uA.

2. Cause
========

The shunt resistor steals current from the first branch only, which
lowers the core's current ratio more at low temperature. The
threshold-referenced loop stacks a pfet gate-source voltage, a follower
and an nfet gate-source voltage, which is more than 1.62 V holds at the
slow cold corner.

3. Fix
======

The falling share is now fed forward. A copy of the core current (xm9)
feeds a wide nfet diode (xmd) in parallel with a resistor (xc1 to xc6). The
resistor takes the diode voltage over its resistance, and the diode takes
the rest. A copy of the diode current (xme) is subtracted from 4/3 of the
core current (xm10), so the sum is one third of the core current plus the
resistor current. This needs only one pfet and one nfet gate-source
voltage and has no loop and no extra start-up. At code 16 the starving
current at tt moves by 2 % from -20 C to 85 C, and the free-running
spread fell to 1.36 : 1 (runs/bias_spread.md).
