.. ------------------------------------------------------------------------
.. ring.rst
.. Ring and injection datasheet
.. ------------------------------------------------------------------------

=========================
kalo_ring and kalo_inject
=========================

1. Design
=========

kalo_ring is a nine-stage pseudo-differential current-starved ring. Each
kalo_stage holds one starved inverter on each rail and a weak cross-coupled
latch between the two outputs. Nine inversions make each rail an odd ring,
and the 18 differential crossings (p\ *k* - n\ *k* through zero) are the
ring's edges, 20 degrees of the 45 MHz reference apart.

The reference locks the ring through stage 0. Each of the 18 ring nodes
carries a limited pull-down (an nfet switch over a limiter nfet on vbn) and
a limited pull-up (a pfet switch under a limiter pfet on vbp). The limiters
are 0.2 of the starving devices, so the injection current is 0.2 of the
stage current and follows the trim. A stronger injection widens the lock
range but passes more of the reference duty error to the ring edges
(doc/failures/ring-duty-error.rst). In stage 0 both switches of p0 take
inj_p and both switches of n0 take inj_n. While the reference is high p0 is
pulled down and n0 pulled up, and while it is low the reverse, so the
injection acts on both outputs on both half cycles. In stages 1 to 8 the
nfet switches are held at vss and the pfet switches at vdd, which gives
every node the same devices.

kalo_inject squares the reference, splits it into inj_p (in phase) and
inj_n (complement) through matched two-stage paths, and drives the two
switch gates of each output of stage 0.

2. Ports
========

The ports of the two blocks are listed below in subcircuit order.

=========== ========== =========================================================
Port        Direction  Description
=========== ========== =========================================================
vdd, vss    supply     1.62 to 1.98 V
vbn, vbp    input      starving gate bias from kalo_bias (kalo_ring)
inj_p       input      stage 0 p-output switches, high pulls p0 down (kalo_ring)
inj_n       input      stage 0 n-output switches, high pulls n0 down (kalo_ring)
p0 to p8    output     p rail (kalo_ring)
n0 to n8    output     n rail (kalo_ring)
ref         input      45 MHz reference, CMOS level (kalo_inject)
inj_p       output     follows ref (kalo_inject)
inj_n       output     complement of ref (kalo_inject)
=========== ========== =========================================================

3. Devices
==========

The devices of one kalo_stage are given in the table below. Each output has
its own instance of every device, so the two rails mismatch independently.

===================== ====== ======= ====== ==========================================
Devices of one output Type   W (um)  L (um) Reason
===================== ====== ======= ====== ==========================================
xsp (starving)        pfet   60      2      120 um2 for 0.3 % current match
xsn (starving)        nfet   20      2      40 um2 for 0.3 % current match
xwp (switching)       pfet   14      0.5    7 um2 for 2.2 mV threshold match
xwn (switching)       nfet   4.6     0.5    2.3 um2 for 2.2 mV threshold match
xlp, xln (latch)      p, n   1, 0.42 1.5    weaker than the starved inverter
xds (injection)       nfet   1       0.15   pull-down switch, small node load
xdl (limiter)         nfet   4       2      0.2 of xsn
xus (injection)       pfet   2       0.15   pull-up switch, small node load
xul (limiter)         pfet   12      2      0.2 of xsp
===================== ====== ======= ====== ==========================================

The switch sits at the output and the limiter at the rail, so a ring node
sees only the drain of a short switch. The wiring of each node comes from
the extracted core (doc/layout.rst). In stages 1 to 8 the switches are off
and the limiters keep their inner nodes at the rail.

4. Ring bench
=============

The ring bench (benches/ring.py, bench ``ring`` of signoff/kalo_tx.toml)
runs kalo_bias, kalo_inject and kalo_ring with kalo_combiner as the gate
load of every ring node. The die sits behind the board model with a
capacitor standing for the on-die decoupling of kalo_tx, and the trim pins
and the reference are driven through 1 kohm with edges of about 1 ns. Every
run starts from the bias's operating point at its code, with the ring nodes
set by .ic to alternating levels. The reference is made from an integrated
frequency so that its frequency and duty can be changed between the stops
of one transient. The runs and what they give are listed below. Runs that
need nothing from each other are started at once, one ngspice process
each: the two free-running codes, then the two locked codes, then the two
walks with the three starts.

=============================== ========= ===================================================
Run                             Step      Figures
=============================== ========= ===================================================
free-running, each code of the  200 ps    d_free = 45 MHz / f_free - 1, with stage 0's
recorded pair                             switches off
locked, first code              50 ps     edge error (differential and single-ended), locked
                                          detuning, then 49 % and 51 % duty, then d_free
                                          1 % above and below
locked, second code             50 ps     edge error
lock-range walk from each code  200 ps    reference stepped outward (2 %, then 1.5 %
                                          steps) until the ring slips, then refined to 0.5 %
worst-phase starts              200 ps    three .ic states 140, 180 and 220 degrees from
                                          the lock point
=============================== ========= ===================================================

The start from a 100 ns supply ramp, with no .ic, is bench ``ring_ramp``
(``ring.py --ramp``, ``make ring_ramp``). No row reads it, so the
sign-off does not run it.

Each figure of a locked run is the mean over four reference cycles. The
first window of a locked run ends once the lag holds still, but never
before 300 ns, to leave the bias and the die supply time to settle after
the start. Later windows start 80 ns after a step of the reference
frequency or duty. A walk starts from the ring state of the lag that the
locked run found at its code, so it locks within a few cycles.

The lock range is read in d_free of the code that is walked. The slower
code of the pair walks up and the faster one down, and lock_margin_pct is
the smaller distance of either code from the nearer end. A run counts as
locked when every reference cycle of its window holds exactly one rising
p0 - n0 crossing and the lag of that crossing spreads by at most
2 degrees. Start times run until the lag stays within 10/9 degrees
(10 degrees of carrier) of its final value.

``ring.py --sweep`` finds the recorded pair. It bisects the codes on d_free
to the one nearest +1 %, steps the reference of a locked run on it down
from +2.5 to -0.5 % d_free, and on down to at most -3 % while the lowest
point has the smallest differential edge error, fits that smallest error, and
returns the two adjacent codes whose d_free straddles that best point,
after checking that both lock. trim/record.py runs it at every condition
of trim/sweep.toml and writes trim/codes.csv.

5. Results
==========

The figures below come from the ring bench in the sign-off run of commit
69b0a92 (``bash .ci/run`` in a clean clone), with the drawn core extracted
and the other blocks schematic, at the recorded codes (trim/codes.csv).
The first code is the one nearer the best point.

=============================================== ========== ========== ========== =============
Figure                                          tt         ss_cold    ff_hot     Limit
=============================================== ========== ========== ========== =============
codes (first, other)                            10, 11     30, 29     2, 1
d_free of the codes (%)                         -0.54,     +0.02,     -0.53,
                                                -0.97      +1.45      +2.14
lock range in d_free (%)                        -5.47 to   -4.48 to   -7.03 to
                                                +1.96      +2.45      +3.14
lock_margin_pct                                 2.5        1.0        1.0        at least 1.0
edge error at the first code (degrees)          0.62       0.79       1.20
edge error at the other code (degrees)          1.04       1.57       1.73
single-ended error at the first code (degrees)  4.12       5.78       2.53
edge error at 49 and 51 % duty (degrees)        0.82, 1.01 1.33, 1.63 0.95, 1.21 at most 1.0 at tt
edge slope above, below (degrees per 1 %)       0.55, 0.46 0.48, 1.24 0.16, 0.03
start_phase_ns                                  447        447        269        at most 500
=============================================== ========== ========== ========== =============

6. Open items
=============

A duty range of 45 to 55 % needs a duty-cycle corrector in kalo_inject.
On the extracted core the 51 % duty row misses at tt (1.01 degrees, 0.82
at 49 %), and at ss_cold the duty points read 1.33 and 1.63 degrees
(doc/failures/extracted-core-rows.rst). At ff_hot the other code sits
2.5 % from the best point, in a coarse step of the trim law, 1.0 % from
the upper end of the lock range, and reads 1.73 degrees.

The bench costs about 9 CPU minutes for each corner against about 5, most
of it in the two lock-range walks and the 50 ps locked run at the first
code.
