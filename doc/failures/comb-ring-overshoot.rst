.. ------------------------------------------------------------------------
.. comb-ring-overshoot.rst
.. Stack gate stress from ring overshoot
.. ------------------------------------------------------------------------

==================================
Stack gates above 1.98 V at ff_hot
==================================

1. Symptom
==========

In the lock runs at ff_hot (schematic), the stack devices of kalo_combiner
see up to 2.07 V from gate to body. The ring nodes that drive them rise up to
80 mV above vdd during their edges.

2. Cause
========

The overshoot comes from the ring stage. Each stage output is kicked above
vdd through the gate-drain capacitance of its own inverter when its input
rises. kalo_ring with plain 30 fF loads and an ideal supply reached 2.057 V at
ff_hot, and 1.875 V at tt. The combiner adds about 10 mV.

3. Fix
======

Not fixed. The overshoot must be removed in kalo_ring, for example with a
stronger pull-up path at the stage output, or the 1.98 V rule must be read
with it in mind. It also stresses the ring's own gates.
