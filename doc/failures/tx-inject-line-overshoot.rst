.. ------------------------------------------------------------------------
.. tx-inject-line-overshoot.rst
.. Injection lines above 1.98 V at ff_hot
.. ------------------------------------------------------------------------

========================================
Injection lines above 1.98 V at ff_hot
========================================

1. Symptom
==========

In the tx bench at ff_hot in both ranges (schematic), the worst device
voltage is 2.18 V, on the injection drivers of kalo_inject (xdnp and xdnn
gate to drain, xdpp and xdpn) and on stage 0's injection switches in
kalo_ring (gate to body). inj_n reaches 2.178 V and inj_p 2.162 V against a
die supply of 1.9795 V on average. The ring latches of stage 1 see 2.109 V
from gate to drain, and the ring nodes rise to 2.042 V.

2. Cause
========

After each reference edge an injection line rises from 0 to 2.18 V in about
100 ps, and the following points alternate about vdd on successive 50 ps
steps (1.87, 2.03, 1.95 and 2.00 V). That pattern is the ringing of the
trapezoidal rule on a lightly loaded node with a fast edge. The tx deck
puts no wire load on inj_p and inj_n, whereas benches/inject.sp has 5 fF on
each. Scratch copies of benches/inject.sp at ff_hot, which no kept bench
runs, gave a peak on inj_n of 2.050 V with 2 ps steps, 2.018 V with 50 ps
steps and 1.999 V with 50 ps steps and Gear integration. About 20 to 70 mV
of the overshoot is therefore the drivers' own gate-drain kick, and the
rest comes from the integration. The ring overshoot is described in
comb-ring-overshoot.rst.

At ff_hot the supply itself is 1.98 V, so any node that leaves the rails
breaks the rule. The die supply of the tx bench peaks at 1.9806 V from its
ripple.

3. Fix
======

Not fixed. The edges of ua and ub in kalo_inject must be slowed, or the
lines loaded, until the kick is a few millivolts, and the ring overshoot
must be removed in kalo_ring. Neither block was changed here.
