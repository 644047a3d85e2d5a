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
| ``kalo.measure``  | ``reference_edges``, ``harmonic_amplitudes``,              |
|                   | ``pout_dbm``, ``sideband_dbc``, ``spur_dbc``,              |
|                   | ``cycle_phase``, ``slips``, ``flips_and_settle``,          |
|                   | ``pdd_mw``, ``edge_error_deg``,                            |
|                   | ``single_ended_error_deg``, ``detuning``,                  |
|                   | ``differential_phases``, ``transition_phases``, ``worse``  |
+-------------------+------------------------------------------------------------+
| ``kalo.stress``   | ``flatten(text, top)``, ``vstress_max(vectors, devices)``  |
+-------------------+------------------------------------------------------------+

A bench that reads one figure in several runs (data 0 and data 1, or both
codes of a pair) reports the worst with ``worse(values, larger_is_worse=True)``.
It returns the largest reading, or the smallest with ``larger_is_worse=False``
as for output power, and keeps the type of the reading. An empty list or a
NaN reading is an error.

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
or before t1. A window without one whole cycle is an error, and so are
reference edges that are not finite and strictly increasing.

Every function that takes a window raises ``MeasureError`` when the window
is not wholly inside the record, that is when t0 lies before the first time
point or t1 after the last. Without this rule a window that runs past the end
of a short run would give a figure from the cycles that happen to be there.
Only 1 ps of excess is accepted (``RECORD_SLACK``), because ngspice rounds
the time at which a run stops. For ``flips_and_settle`` the window runs from
150 ns before the first toggle to t_end.

The time vector and every waveform are checked before use. A missing
waveform (``None``), NaN or inf, a length that differs from the time vector,
and a time vector that is not strictly increasing are errors.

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
amplitude by about (pi f h)^2 / 3 for a step h. That is 0.012 dB for 50 ps
and 0.19 dB for 200 ps at 405 MHz, so measured windows must be simulated with
a maximum step of 50 ps.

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
floor((max - min) / 360). The cycles are counted between bounds shifted half
a carrier period away from the mean crossing, so a carrier whose crossing
sits on a reference edge does not count false slips.

A ring that is slightly detuned and not locked drifts slowly and can hold
nine carrier cycles in every reference cycle for microseconds without a
full turn (0.1 % of detuning drifts 292 degrees in 2 us). ``slips`` therefore
returns at least 1 when any phase in the window lies more than 90 degrees
(``WANDER_LIMIT``) from the circular mean of the window. A locked carrier
whose phase swings inside every reference cycle reads 0 as long as the swing
stays within 90 degrees.

The tx bench counts slips on the ring's stage-0 difference v(p0) - v(n0),
whose phase does not flip with the data, so the data toggles can lie inside
the 2 us lock window. The ring runs at the reference frequency, so with
``order=1`` each reference cycle must hold exactly one rising crossing, and
the ring phase is read in carrier degrees, nine for each degree of the
ring, because the combiner's output follows nine times the ring's phase. A
ring that loses one carrier cycle moves by 40 degrees and reads 1.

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
| settle window   | from t_d to 10 ns before the window end, which is     |
|                 | the next toggle, or t_end for the last toggle         |
+-----------------+-------------------------------------------------------+
| phase after     | mean phase over the last 100 ns of the settle window  |
+-----------------+-------------------------------------------------------+
| flip            | after - before is within 10 degrees of 180 degrees    |
+-----------------+-------------------------------------------------------+
| settle_ns       | last crossing in the settle window whose phase is     |
|                 | more than 10 degrees from the phase after, minus t_d  |
|                 | (0 if none)                                           |
+-----------------+-------------------------------------------------------+

The function returns the number of flips and the worst settle_ns over the
toggles. Because settle_ns is read at the crossings, it can be up to one
carrier period (2.5 ns) earlier than the moment the phase enters the band.

The settle window stops 10 ns (``SETTLE_MARGIN``) before its end, because the
carrier can respond to the next data edge before the data pin crosses vdd/2.
That disturbance would otherwise be charged to the previous toggle. A bench
that changes anything else between toggles, such as a trim code step, passes
the time of that change as the toggle's window end with the keyword
argument ``ends`` (one time per toggle). Each end must lie after its toggle
and no later than the next toggle, or t_end for the last. Fewer than 20
carrier cycles in a settle window is an error.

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

The ring edges are the 18 zero crossings of the differential outputs
d_k = p_k - n_k, found by ``differential_phases``. d_k takes the slots of
p_k, so it crosses upward at slot k for an even stage and at k + 9 for an odd
one. Injection or loading that pulls one rail moves the single-ended
transitions of a stage apart while its differential crossing stays. The 36
single-ended transitions at vdd/2 are found by ``transition_phases``, and
their figure is printed beside the differential one for information.

For each crossing, every occurrence in the window gives the phase
360 (tc - e_k) / (e_k+1 - e_k) against its preceding reference edge, and the
crossing's phase phi_i is the circular mean over the cycles. A crossing that
never occurs, or is missing from or repeated in any cycle, is an error. The
crossing detector tracks the state of each waveform, so its crossings always
alternate in direction, and a glitch shows as a repeated crossing. Every one
of the 18 nodes p0 to p8 and n0 to n8 must be in the input, even for the
differential figures.

``edge_error_deg`` fits one offset theta to phi_i - 20 s_i of the 18
differential crossings by least squares on wrapped residuals and returns the
largest \|wrap180(phi_i - theta - 20 s_i)\| in degrees of the reference
cycle. A single crossing moved by x degrees reads x * 17/18, since the fitted
offset takes x/18. ``single_ended_error_deg`` takes the same arguments and
does the same for the 36 single-ended transitions, where a single transition
moved by x degrees reads x * 35/36.

``detuning`` takes the differential crossings and returns::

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
fails when ngspice is not installed. The cases and the tests of
``tests/test_measure.py`` that hold them are listed below.

+--------------------------+---------------------------------------------------+-------------------------------------------+
| Figure                   | Known answer                                      | Tests                                     |
+==========================+===================================================+===========================================+
| raw files                | ngspice binary and ascii agree, a hand-written    | ``test_ngspice_*``, ``test_hand_*``,      |
|                          | ascii file, missing, empty, truncated, garbled,   | ``test_missing_*``, ``test_empty_*``,     |
|                          | NaN, time going back and absent vector all fail   | ``test_truncated_*``, ``test_garbled_*``, |
|                          |                                                   | ``test_nan_*``, ``test_time_*``           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| pout_dbm                 | -3.98 dBm within 0.05 dB, with twice the          | ``test_pout_known_amplitude_*``           |
|                          | amplitude outside the whole cycles of the window  |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| pout_dbm, coarse         | within 0.02 dB on 50 ps steps, even and uneven,   | ``test_pout_on_50ps_grid``,               |
| steps                    | and (pi f h)^2 / 3 low on 200 ps steps            | ``test_pout_on_uneven_grid_below_50ps``,  |
|                          |                                                   | ``test_pout_on_200ps_grid_reads_low``     |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| spur_dbc                 | -33 and -20 dBc planted on either side within     | ``test_spur_*``,                          |
|                          | 0.2 dB, the larger side taken in both orders      | ``test_second_sideband_*``                |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| flips                    | 171 and 180 degrees counted, 150 and 169 not      | ``test_flips_counted_only_near_180``      |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| settle_ns                | tau ln 18 with tau 5 and 8 ns, within one carrier | ``test_settle_is_worst_toggle``           |
|                          | period, worst toggle taken in both orders         |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| settle window            | a second toggle whose phase moves 4 ns before its | ``test_settle_window_*``                  |
|                          | data crossing, and a code step between toggles,   |                                           |
|                          | are not charged to the first toggle, and bad      |                                           |
|                          | ends fail                                         |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| slips                    | 0 when clean, with a 20 degree swing at 45 MHz    | ``test_slips_*``                          |
|                          | and with crossings on the reference edges, 2 for  |                                           |
|                          | one extra carrier cycle, at least 1 for a drift   |                                           |
|                          | of 0.1 % either way over 2 us without a turn      |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| slips on a ring node     | 0 for a locked square wave at 45 MHz, at least 1  | ``test_slips_ring_difference_*``,         |
| (order 1)                | for a drift of 0.12 % either way and for a 42     | ``test_slips_ring_phase_step_*``,         |
|                          | degree ring step; read as a carrier it fails      | ``test_cycle_phase_rejects_other_orders`` |
|                          | every cycle; orders other than 1 and 9 fail       |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| pdd_mw                   | 1.8 mW from an ngspice run, 0.9 mW on an uneven   | ``test_ngspice_supply_*``, ``test_pdd_*`` |
|                          | grid, a wrong current sign fails                  |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| edge_error_deg           | below 0.01 degrees for an ideal ring, 1.5 * 17/18 | ``test_edge_error_*``                     |
|                          | within 0.005 for one differential crossing moved  |                                           |
|                          | by +1.5 or -1.5 degrees, below 0.01 for stage 0's |                                           |
|                          | rails 5 degrees apart, large for swapped nodes or |                                           |
|                          | rails, and a stopped, glitching or missing node   |                                           |
|                          | fails                                             |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| single_ended_error_deg   | 5 degrees for stage 0's rails 5 degrees apart,    | ``test_single_ended_*``,                  |
|                          | 2 * 35/36 for one transition moved by 2 degrees,  | ``test_edge_error_*``                     |
|                          | large for swapped or inverted nodes               |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| detuning                 | +0.02, -0.02 and 0 within 0.001, the mean of      | ``test_detuning_*``                       |
|                          | unequal half cycles, and the differential         |                                           |
|                          | crossings of stage 8 moved by 2 degrees           |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| windows                  | a window past the end or before the start of the  | ``test_*_window_past_record_fails``,      |
|                          | record fails for every figure, 0.5 ps of excess   | ``test_carrier_window_inside_record``,    |
|                          | is accepted and 5 ps is not                       | ``test_window_within_rounding_*``         |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| garbled input            | a missing waveform, NaN in a waveform or in time, | ``test_garbled_*``                        |
|                          | time going back or repeated, a short waveform,    |                                           |
|                          | and bad reference edges fail                      |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| worse                    | the larger or the smaller of unequal readings in  | ``test_worse_*``                          |
|                          | both orders, counts stay whole                    |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
| vstress_max              | node names of a two-level netlist, a known worst  | ``tests/test_stress.py``                  |
|                          | Vgd, the worst device in both orders              |                                           |
+--------------------------+---------------------------------------------------+-------------------------------------------+
