.. ------------------------------------------------------------------------
.. comb-flip-charge-sharing.rst
.. Cascode stress at a data toggle
.. ------------------------------------------------------------------------

===========================================
Cascode drain-source peak at a data toggle
===========================================

1. Symptom
==========

The output cascode xcas was moved into an isolated p-well with its body on
cs, so that cs idles nearer vdd at the rf crest. In the tx bench in the high
range (schematic) its drain-source peak while locked fell to 1.84 V at
ss_cold, 1.78 V at tt and 1.74 V at ff_hot, and the output power rose by
0.21 to 0.24 dB. The stress row did not close, because xcas still reached
2.117 V at ss_cold, 2.029 V at tt and 2.033 V at ff_hot, each at the first
data toggle (2.5 us). The other three toggles of the run gave at most
1.86 V, 1.88 V and 1.82 V.

2. Cause
========

In the ss_cold waveform, cs falls from 0.98 V to 0.63 V within 0.14 ns when
dt rises, 0.87 ns after the data pin starts to move, while rf stands at
2.74 V near its crest. The unselected leg has been pulled down to the tail
node by its own stacks, and when its steering device turns on, that leg
shares its charge with cs faster than the cascode can refill cs from rf.
For the first carrier cycles after a toggle the new leg's pulses also fall
at the crest of the old phase, so the cascode conducts there and cs settles
near 0.74 V (1.90 V from drain to source). The first toggle happens to
arrive near an rf crest, and the toggles that arrive at other phases stay
below 1.9 V.

3. Fix
======

Not fixed. The steering device that turns on must do so slowly enough for
the cascode to refill cs, with a slower rising edge on db and dt than
falling edge, or the unselected leg must be held near cs, so that cs is
never pulled below the level set by the cascode current. Either change must
still hold the steering gates against the pulse kickback that sized the data
inverters, and a leg held from vdd must not draw its pulses from the supply.
The isolated well is kept, because it lowers the locked peak and raises the
output power at every corner.

A scratch run at ss_cold in the high range, with ten toggles spread over the
carrier phase and no kept bench behind it, gave a worst cascode peak of
2.069 V. Gate capacitors of W=10 L=2 on db and dt, which slow both steering
edges from 70 to 130 ps to 440 to 650 ps, brought it to 2.014 V. That is not
enough, so they were left out.
