======================================
kalo-edge waveform measurement
======================================

1. Function
===========

The transmitter's figures are taken from ngspice transient waveforms by the
Python package ``kalo``, which uses numpy only. The testbenches save the
waveforms as raw files, read them with ``kalo.rawfile`` and compute the
figures with ``kalo.measure`` and ``kalo.stress``. Every condition that would
make a figure untrustworthy raises ``kalo.measure.MeasureError``, so the
bench fails instead of printing a number.

The modules and their public functions are listed below.

+-------------------+------------------------------------------------------------+
| Module            | Functions                                                  |
+===================+============================================================+
| ``kalo.rawfile``  | ``read(path, names=None)``, ``lookup(vectors, name)``      |
+-------------------+------------------------------------------------------------+
| ``kalo.measure``  | ``reference_edges``, ``pout_dbm``, ``sideband_dbc``,       |
|                   | ``spur_dbc``, ``cycle_phase``, ``slips``,                  |
|                   | ``flips_and_settle``, ``pdd_mw``, ``edge_error_deg``,      |
|                   | ``detuning``, ``transition_phases``                        |
+-------------------+------------------------------------------------------------+
| ``kalo.stress``   | ``flatten(text, top)``, ``vstress_max(vectors, devices)``  |
+-------------------+------------------------------------------------------------+

2. Waveform input
=================

``read`` accepts the binary and the ascii raw formats that ngspice writes with
``write`` or ``-r``, for real transient data. It returns a dict of numpy
arrays keyed by the vector names as ngspice wrote them, lower-cased, with
``time`` always present. ``lookup`` finds a vector under either form of its
name (``out`` or ``v(out)``, ``i(vdd)`` or ``vdd#branch``). An inner node
of the top instance is named as in ngspice (``v(xdut.xring.x3.n)``).

The file is rejected with ``MeasureError`` in each of the cases below.

+-------------------------------+-------------------------------------------+
| Case                          | Detection                                 |
+===============================+===========================================+
| missing or empty file         | read error or no content                  |
+-------------------------------+-------------------------------------------+
| garbled header                | a line without a key, a bad count, no     |
|                               | ``Binary:`` or ``Values:`` line           |
+-------------------------------+-------------------------------------------+
| other analysis or complex     | plot name not transient, ``complex`` flag |
| data                          | or first vector not ``time``              |
+-------------------------------+-------------------------------------------+
| truncated data                | fewer bytes or values than the header     |
|                               | declares                                  |
+-------------------------------+-------------------------------------------+
| requested vector absent       | no match under either form of the name    |
+-------------------------------+-------------------------------------------+
| NaN or inf                    | any returned vector not finite            |
+-------------------------------+-------------------------------------------+
| time not strictly increasing  | any step of zero or less                  |
+-------------------------------+-------------------------------------------+

3. Reference edges and windows
==============================

The reference edges are the rising crossings of ``ref`` at vdd/2, found by
linear interpolation between samples. Every cycle-based figure uses these
edges and never an assumed period. A figure over a window [t0, t1] uses the
whole reference cycles from the first edge at or after t0 to the last edge at
or before t1. A window without one whole cycle is an error.

4. Output power and sidebands
=============================

``pout_dbm`` resamples v(out) uniformly over the window at 128 points per
carrier period and takes the complex amplitude at harmonic n of the mean
reference frequency f_ref of the window::

    A(n) = (2/N) * sum( v(t_i) * exp(-j 2 pi n f_ref (t_i - t_start)) )
    P    = |A(9)|^2 / (2 * rload)        (rload = 50 ohm)

The result is given in dBm. ``sideband_dbc`` with offset m gives the larger
of \|A(9 - m)\| and \|A(9 + m)\| relative to \|A(9)\|, in dB. ``spur_dbc`` is
offset 1, the 45 MHz spur. Offset 2 gives the 90 MHz sideband that the
ring's detuning produces.

Note that linear interpolation between simulator points lowers the carrier
amplitude by about (pi f h)^2 / 3 for a step h. A maximum step of 50 ps keeps
this below 0.02 dB at 405 MHz.

5. Carrier phase and slips
==========================

The carrier phase is read at every rising zero crossing of v(out), after the
mean of v(out) over the window is removed. For a crossing at tc between the
reference edges e_k and e_k+1::

    phase = 360 * frac( 9 * (tc - e_k) / (e_k+1 - e_k) )    degrees

``cycle_phase`` returns the crossing times and the phases, unwrapped so that
consecutive crossings differ by less than 180 degrees. A carrier that is
late gives a larger phase.

``slips`` counts the reference cycles of the window that do not hold exactly
nine rising zero crossings, and adds the number of full turns of the phase,
floor((max - min) / 360). The tx testbench reports the worse of its two runs.
A carrier whose rising zero crossing sits within a few picoseconds of a
reference edge can count false slips, because the crossing may then fall on
either side of the edge from cycle to cycle.

6. Phase flips and settling
===========================

``flips_and_settle`` takes the data pin's crossing of vdd/2 nearest to each
nominal toggle time as the toggle t_d. No crossing within 10 ns of the
nominal time is an error. The phases around each toggle are compared as
listed below, all as circular means and circular differences.

+-----------------+-------------------------------------------------------+
| Quantity        | Definition                                            |
+=================+=======================================================+
| phase before    | mean phase over [t_d - 150 ns, t_d - 5 ns]            |
+-----------------+-------------------------------------------------------+
| phase after     | mean phase over the last 100 ns before the next       |
|                 | toggle, or before the end of the run                  |
+-----------------+-------------------------------------------------------+
| flip            | after - before is within 10 degrees of 180 degrees    |
+-----------------+-------------------------------------------------------+
| settle_ns       | last crossing whose phase is more than 10 degrees     |
|                 | from the phase after, minus t_d (0 if none)           |
+-----------------+-------------------------------------------------------+

The function returns the number of flips and the worst settle_ns over the
toggles. Because settle_ns is read at the crossings, it can be up to one
carrier period (2.5 ns) earlier than the moment the phase enters the band.
Fewer than 20 carrier cycles between a toggle and the next one, or the end
of the run, is an error.

7. Supply power
===============

``pdd_mw`` is the time average of v(vdd) * (-i(vdd)) over [t0, t1],
integrated by the trapezoid rule on the simulator's own time points, in mW.
ngspice gives the current of a source that delivers power as negative. A
result of zero or less therefore means a wrong vector or sign and is an
error.

8. Ring edge spacing and detuning
=================================

With t = 0 at a rising edge of p0, each of the 36 ring transitions has an
expected slot s in 0 to 17, at s times 20 degrees of the reference cycle.
The slots are given in the table below for stage k.

+-------------------+--------------+--------------+
| Node              | Rising slot  | Falling slot |
+===================+==============+==============+
| p_k, k even       | k            | k + 9        |
+-------------------+--------------+--------------+
| p_k, k odd        | k + 9        | k            |
+-------------------+--------------+--------------+
| n_k, k even       | k + 9        | k            |
+-------------------+--------------+--------------+
| n_k, k odd        | k            | k + 9        |
+-------------------+--------------+--------------+

For each transition, every crossing of vdd/2 in the window gives the phase
360 (tc - e_k) / (e_k+1 - e_k) against its preceding reference edge, and the
transition's phase phi_i is the circular mean over the cycles. A transition
that never occurs, or is missing from or repeated in any cycle, is an error.
The crossing detector tracks the state of each node, so the crossings of a
node always alternate in direction, and a glitch shows as a repeated
transition. A node missing from the input is an error.

``edge_error_deg`` fits one offset theta to phi_i - 20 s_i by least squares
on wrapped residuals and returns the largest \|wrap180(phi_i - theta - 20 s_i)\|
in degrees of the reference cycle. A single transition moved by x degrees
reads x * 35/36, since the fitted offset takes x/36.

``detuning`` averages the p and n transitions of each slot and returns::

    t_s / T = ((phi(8) - phi(0)) + (phi(17) - phi(9))) / (2 * 8 * 360)
    d       = 18 * t_s / T - 1

with both differences taken in the positive direction, in [0, 360). The two
differences span the eight uninjected stages 1 to 8 on each half cycle. A
ring that is faster than the reference gives d < 0.

9. Device voltage stress
========================

``flatten`` reads the ``.subckt`` definitions of a SPICE netlist and expands
the hierarchy below the top instance line of the testbench (for example
``xdut ... kalo_tx``). It handles ``+`` continuation lines, ``*``, ``$`` and
``;`` comments, mixed case, parameters on instance lines and ``.ends`` with
or without a name. The leaf devices are X instances of
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, or M lines, with
terminals d, g, s and b. Each device keeps its hierarchical name
(``xdut.xring.x3.xmn1``) and its nodes as ngspice names them in a transient.
A port takes the net connected to it one level up, ground (``0`` or ``gnd``)
and ``.global`` nets keep their names, and every other net of instance
``xdut.x1`` is ``xdut.x1.net``. Other kit devices, such as
sky130_fd_pr__res_high_po, are skipped. An undefined subcircuit or a wrong
port count is an error.

``vstress_max`` returns the largest of \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\|
over all devices and all time points, with the device name and the pair. A
node without a saved vector is an error, and ground is 0 V.

10. Verification
================

The measurement is verified with ``python3 -m pytest -q tests``. The tests
use synthetic waveforms with known answers and one small ngspice run, which
fails when ngspice is not installed. The main cases are listed below.

+-----------------------+---------------------------------------------------+
| Figure                | Known answer                                      |
+=======================+===================================================+
| raw files             | ngspice binary and ascii agree, a hand-written    |
|                       | ascii file, missing, empty, truncated, garbled,   |
|                       | NaN, time going back and absent vector all fail   |
+-----------------------+---------------------------------------------------+
| pout_dbm              | -3.98 dBm within 0.05 dB, with twice the          |
|                       | amplitude outside the whole cycles of the window  |
+-----------------------+---------------------------------------------------+
| spur_dbc              | -33 and -20 dBc planted on either side within     |
|                       | 0.2 dB, the larger side taken in both orders      |
+-----------------------+---------------------------------------------------+
| flips                 | 171 and 180 degrees counted, 150 and 169 not      |
+-----------------------+---------------------------------------------------+
| settle_ns             | tau ln 18 with tau 5 and 8 ns, within one carrier |
|                       | period, worst toggle taken in both orders         |
+-----------------------+---------------------------------------------------+
| slips                 | 0 when clean, 2 for one extra carrier cycle with  |
|                       | a 375 degree excursion                            |
+-----------------------+---------------------------------------------------+
| pdd_mw                | 1.8 mW from an ngspice run, 0.9 mW on an uneven   |
|                       | grid, a wrong current sign fails                  |
+-----------------------+---------------------------------------------------+
| edge_error_deg        | below 0.01 degrees for an ideal ring, 2 * 35/36   |
|                       | for one edge moved by 2 degrees, above 150        |
|                       | degrees for swapped or inverted nodes             |
+-----------------------+---------------------------------------------------+
| detuning              | +0.02, -0.02 and 0 within 0.001, and the mean of  |
|                       | unequal half cycles                               |
+-----------------------+---------------------------------------------------+
| vstress_max           | node names of a two-level netlist, a known worst  |
|                       | Vgd, the worst device in both orders              |
+-----------------------+---------------------------------------------------+
