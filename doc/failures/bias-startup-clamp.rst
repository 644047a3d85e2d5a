==========================================
Bias start-up leg holding the core low
==========================================

1. Failure
==========

In the first cut of kalo_bias the start-up device connected the pfet gate
node (pg) of the core to the nfet gate node (ng) while the detector saw no
current. At ss_cold the core settled at 0.18 uA instead of about 1.3 uA, with
the detector output still high. The start-up device shorted pg to ng, so the
core ran as a plain stack of two diodes across 1.62 V. In that state ng
stayed too low for the detector to pull its node down against the weak
pull-up, and the start-up leg never let go. At tt the same circuit started
but took more than 10 us to settle.

2. Cause
========

A start-up device between pg and ng forces pg = ng, which is not the
operating point of the beta multiplier (at ss_cold pg sits about 150 mV
below ng). The clamp created a second stable state, reached through the
start-up leg itself.

3. Fix
======

The start-up device (xs3) now pulls pg towards vss only. That turns the pfet
mirror on, xm4 drives ng up, and the detector (xs2, a copy of xm1) takes the
kick node low, so the leg switches itself off from any state. The pull-up is
three minimum pfets of 20 um length in series. The fix was checked with
tmp-only transients at tt, ss_cold, ff_hot and the crossings (kick node
below 25 mV at the end of every run) and is covered by bias_start at both
ramps and every corner.
