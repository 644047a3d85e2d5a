==========================================
Narrow pfet fingers distorting trim steps
==========================================

1. Failure
==========

The first trim DAC set its small steps with narrow devices (0.45 um wide)
next to wide base devices at the same length. bias_trim at tt showed a
middle-segment step of 2.6 % against a design value of 0.75 %, and two
reversals at the segment boundaries.

2. Cause
========

In the kit's pfet_01v8 model the current per micron of width rises
steeply as the width falls. At L = 8 um and the DAC's gate drive a 0.45 um
device carries 4.0 times, and a 2 um device 1.65 times, the current per
micron of a 47 um device at tt. The ratio also moves with the corner
(1.43 at ff_hot and 2.06 at ss_cold for the 2 um device), so a law built
from mixed widths cannot hold over corners.

3. Fix
======

Every DAC device and the DAC reference diode (xps) are built from one
finger shape, 2 um wide and 8 um long, as multi-finger devices (nf), so
that ratios are set by finger count. Quarter steps use four fingers in
series. A check of 10 and 26 fingers against one finger gave the same
current per finger within 0.1 % at tt and 1.6 % at ss_cold.
