.. ------------------------------------------------------------------------
.. mismatch-recorded-code.rst
.. Recorded code outside the lock range of a sample
.. ------------------------------------------------------------------------

================================================
Recorded code outside the lock range of a sample
================================================

1. Failure
==========

In the clean-clone run of .ci/run, mismatch sample 8 at tt failed: at the
recorded code 13 the carrier slipped in the first probe (8.917 carrier
cycles per reference cycle, 45 MHz sideband -23.8 dBc), and the search from
the pins stopped there with an error, so the rows edge_spacing and spur had
no figure for that sample.

2. Cause
========

The bias mismatch moves the whole ring together, and this sample's ring
ran slow enough at the recorded code to leave the lock range. The search
then had no way to tell which way the lock range lay, because it only
compared sidebands between locked codes.

3. Fix
======

Each probe now also counts the carrier cycles in each reference cycle at
rf. Where the recorded code slips, the search steps toward the lock range
(down where the carrier runs fast, up where it runs slow) until a code
locks, within the same budget of four probes, and then walks on the
sideband as before. A user can make the same count with a frequency
counter on rf. Run on sample 8 with the header and netlist of the failed
run, the search stepped from code 13 to code 14, which locked with a
sideband of -33.0 dBc (benches/mismatch.py, schematic).

4. Remaining miss
=================

The search still chooses by the 45 MHz sideband alone. With the buffered
combiner the sideband stays near -40 dBc over a wide band of detuning, so
it no longer points at the best code: sample 7 ended 1.56 % detuned with
1.78 degrees of edge error, and sample 8 1.48 % detuned with 2.08 degrees,
against the 1 degree row. A pin figure that follows the detuning, such as
the carrier's phase swing within a reference cycle or the 90 MHz sideband,
is the next candidate for the search.
