.. ------------------------------------------------------------------------
.. tx-memory.rst
.. tx bench killed for memory
.. ------------------------------------------------------------------------

==========================
tx bench killed for memory
==========================

1. Failure
==========

In a clean-clone run of .ci/run, the tx bench at ff_hot in the low range
failed with "ngspice exited -9". The kernel had killed ngspice for memory
at 5.5 GB while eight benches ran at once on a 24 GB machine.

2. Cause
========

The deck saved every vector of the 6.4 us run, internal device nodes
included, so that the stress check could read every device terminal. At
about 25,000 time points for each microsecond that is several GB for each
run.

3. Fix
======

The deck saves only the measured nodes, the supply current and the nets
of every device terminal of the IP, taken from the same flattened netlist
that the stress check reads (about 200 vectors). The stress figure is
unchanged, because it reads only those nets.
