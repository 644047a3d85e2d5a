.. ------------------------------------------------------------------------
.. model-combiner-drive.rst
.. Model output power low at ff_hot
.. ------------------------------------------------------------------------

================================
Model output power low at ff_hot
================================

1. Failure
==========

The first model bench took the combiner's fundamental current from
kalo_bias and kalo_combiner alone, with the eighteen ring phases made by
pulse sources (ideal 20 degree spacing, 250 ps edges, through 1 kohm) and
rf held at vdd. At tt in the high range the model read -12.14 dBm against
-12.20 dBm on the transistors, but at ff_hot in the low range it read
-17.17 dBm against -15.88 dBm, a 1.29 dB miss of model_pout
(`signoff sim signoff/kalo_tx.toml model --corner ff_hot --at
high_range=0`, schematic).

2. Cause
========

The fundamental of the combiner current depends on the shape of each
pulse, not only on the tail current, because the tail node discharges in
the gaps between pulses and recharges at the start of the next one. The
buffered stacks follow the ring's own edges, which at ff_hot are faster
and less symmetric than the ideal phases. The ideal phases gave 100.6 uA
at ff_hot in the low range, while the same blocks driven by the locked
ring gave 118.3 uA.

3. Fix
======

The block run for the combiner current now holds kalo_bias, kalo_inject,
kalo_ring and kalo_combiner with the reference running, rf held at vdd by
a source and no board, and reads the current over whole reference cycles
from 0.42 to 0.6 us. It fails when the two halves of that window differ by
more than 2 %, which shows a ring that has not locked. The output power
still comes from the board's transimpedance in the model, so the swing at
rf and the tank remain the model's part.
