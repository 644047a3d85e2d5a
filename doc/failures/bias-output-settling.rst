.. ------------------------------------------------------------------------
.. bias-output-settling.rst
.. Slow starving-gate settling behind diode outputs
.. ------------------------------------------------------------------------

=================================================
Slow starving-gate settling behind diode outputs
=================================================

1. Failure
==========

The first 113-device kalo_bias started its core within about 0.2 us of a 100 ns
supply ramp, but the pfet starving replica needed 4.7 us at tt and 5.6 us at
ss_cold to come within 0.1 % of its final current, and a code step needed
about 0.85 us at every corner (bias_start and bias_trim, schematic). The
limits are 1 us and 0.5 us.

2. Cause
========

vbn and vbp are the gates of diode-connected devices at the ring's current
density, which carry about 9 uA. The ring and the injection limiters put
about 2800 um2 of pfet gate on vbp and 1000 um2 of nfet gate on vbn. The
pfet gate capacitance sits between vbp and vdd, so vbp rises with the
supply ramp and must then fall by about 1.3 V, which the 9 uA diode current
does in several microseconds. Near the end the time constant is C/gm of the
diode, and a strongly inverted diode has a gm/I near 3 /V, so the last
decade of settling alone takes about a microsecond.

3. Attempts
===========

Three changes were simulated with bias_start and bias_trim at tt (schematic).

+---+-----------------------------------------------+-------------+-------------+
| # | Change                                        | settle_ns   | trim_settle |
+===+===============================================+=============+=============+
| 1 | vbp branch at three times the DAC current,    | 3230        | 700 ns      |
|   | core mirror pfets shortened from 16 to 6 um   |             |             |
+---+-----------------------------------------------+-------------+-------------+
| 2 | start-up pulls on ps and vbp while the kick   | 2230        | 585 ns      |
|   | node is high, vbn and vbp capacitors cut      |             |             |
+---+-----------------------------------------------+-------------+-------------+
| 3 | DAC current doubled with its reference, vbp   | 1930        | 470 ns      |
|   | branch at 1.5 times the DAC current, no       |             |             |
|   | capacitor on vbn                              |             |             |
+---+-----------------------------------------------+-------------+-------------+

The third is the netlist. The ramp start stays at 1.8 to 1.9 us over the
three corners, against 1 us, and the row bias_settle stays open. Each line
now settles with a time constant near 0.2 us set by its diode's gm, and the
start-up pulls leave it a few hundred millivolts off, so the last decades
take most of the time.

4. Fix
======

Open. The way out is a buffered output on each gate line: a small replica
at the ring's density sets the current and a wide follower drives the
line, with a pull-down that is strong only while the replica current is
low. It costs a stability row for each follower loop.
