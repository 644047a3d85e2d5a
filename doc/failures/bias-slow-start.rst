.. ------------------------------------------------------------------------
.. bias-slow-start.rst
.. Slow bias settling after power-up
.. ------------------------------------------------------------------------

==================================
Slow bias settling after power-up
==================================

1. Failure
==========

In the first whole-IP runs the ring had not started 1 us after the supply
ramp, so the tx bench's lock window (1 to 3 us in the plan) saw no carrier.
A scratch copy of the bias_start bench that prints vbn and vbp showed vbn
reaching its final value about 3 us after a 100 ns ramp at tt and about
5 us at ss_cold, and vbp about 1 us later than vbn (schematic).

2. Cause
========

The trim DAC's reference node ns carries the gates of xns and xnc, about
20 pF of long-channel gate, and is charged by the 2.4 uA copy of the core
current. Its time constant near the operating point is about 1.2 us, so it
needs several microseconds to settle. The start-up leg's pull-up is a chain
of long pfets that takes about 0.5 us to raise the kick node.

A second effect came with it. kalo_bias holds about 180 devices, many of
them long or multi-finger, and with it a whole-IP transient took about
21 ms of CPU for each time point, four times the cost with a stand-in bias,
so a 12.2 us tx run no longer fits in CI.

3. Fix
======

Not fixed in the first cut. The tx, mismatch and ring benches open their
windows 7 us after the ramp, and the tx and mismatch benches moved out of
CI into benches/whole_ip.toml. The bias needs a DAC reference with far less
capacitance on ns (or a start-up path that charges it) and fewer devices,
within the 1 % (1 sigma) matching budget.
