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
are 0.3 of the starving devices, so the injection current is 0.3 of the
stage current and follows the trim. In stage 0 both switches of p0 take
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

===================== ====== ====== ====== ==========================================
Devices of one output Type   W (um) L (um) Reason
===================== ====== ====== ====== ==========================================
xsp (starving)        pfet   60     2      120 um2 for 0.3 % current match
xsn (starving)        nfet   20     2      40 um2 for 0.3 % current match
xwp (switching)       pfet   14     0.5    7 um2 for 2.2 mV threshold match
xwn (switching)       nfet   4.6    0.5    2.3 um2 for 2.2 mV threshold match
xlp, xln (latch)      p, n   1, 0.42 1.5   weaker than the starved inverter
xds (injection)       nfet   1      0.15   pull-down switch, small node load
xdl (limiter)         nfet   6      2      0.3 of xsn
xus (injection)       pfet   2      0.15   pull-up switch, small node load
xul (limiter)         pfet   18     2      0.3 of xsp
cw (wire)             cap    10 fF         estimate, removed once drawn
===================== ====== ====== ====== ==========================================

The switch sits at the output and the limiter at the rail, so a ring node
sees only the drain of a short switch. In stages 1 to 8 the switches are off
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
of one transient. The runs and what they give are listed below.

=============================== ========= ===================================================
Run                             Step      Figures
=============================== ========= ===================================================
free-running, each code of the  200 ps    d_free = 45 MHz / f_free - 1, with stage 0's
recorded pair                             switches off
locked, first code              50 ps     edge error (differential and single-ended), locked
                                          detuning, then 49 % and 51 % duty, then d_free
                                          1 % above and below
locked, second code             50 ps     edge error
lock-range walk from each code  200 ps    reference stepped outward (1.5 %, then 1 %
                                          steps, one 0.5 % refinement) until the ring slips
worst-phase starts              200 ps    three .ic states 140, 180 and 220 degrees from
                                          the lock point
supply ramp                     200 ps    100 ns ramp, no .ic
=============================== ========= ===================================================

The lock range is read in d_free of the code that is walked. The slower
code of the pair walks up and the faster one down, and lock_margin_pct is
the smaller distance of either code from the nearer end. A run counts as
locked when every reference cycle of its window holds exactly one rising
p0 - n0 crossing and the lag of that crossing spreads by at most
2 degrees. Start times run until the lag stays within 10/9 degrees
(10 degrees of carrier) of its final value.

``ring.py --sweep`` finds the recorded pair. It bisects the codes on d_free
to the one nearest +1 %, steps the reference of a locked run on it from
-0.5 to +2.5 % d_free, fits the smallest differential edge error, and
returns the two adjacent codes whose d_free straddles that best point,
after checking that both lock. trim/record.py runs it at every condition
of trim/sweep.toml and writes trim/codes.csv.

5. Results
==========

The figures below come from the ring bench at tt on the schematic with the
kalo_bias of this revision, at codes 13 and 14, which the ring sweep at tt
(``ring.py --sweep``) returned as the pair around the best point
(d_free of +0.86 and +0.37 %, best point at +0.39 %). The results are
listed in the table below.

=============================================== ====================== =============
Figure                                          tt                     Limit
=============================================== ====================== =============
lock range in d_free (lock_low_pct, high)       -5.63 to +3.36 %
lock margin of the pair (lock_margin_pct)       2.50 %                 at least 1.0
locked detuning at code 13 (d_locked_pct)       -0.29 %
edge error at code 13, d_free +0.86 %           0.70 degrees
edge error at code 14, d_free +0.37 %           1.02 degrees
single-ended error at codes 13 and 14           2.99 and 3.03 degrees
edge error at d_free -0.14 and +1.86 %          0.88 and 1.58 degrees
edge error slope above and below code 13        0.88 and 0.18 degrees
                                                per 1 %
edge error at 49 % duty (single-ended)          1.30 (3.70) degrees    at most 1.0
edge error at 51 % duty (single-ended)          1.63 (3.09) degrees    at most 1.0
start from three phases (start_phase_ns)        136, 180 and 313 ns    at most 500
start from a 100 ns supply ramp                 not settled in 3 us
CPU time of the bench (cpu_min)                 17.4 minutes
=============================================== ====================== =============

The worst start came from the last of the three states tried, so a worse
phase may lie beyond it. After the supply ramp, vbn was still at 0.07 V
1 us after the ramp and 0.8 V at 2 us, so the ring had not started by the
end of the 3 us run. The edge error at code 14 reads higher than the
neighbour step from code 13 at nearly the same d_free, which the bench
does not explain yet.

6. Open items
=============

The edge error at 49 % and 51 % reference duty is over its 1.0 degree
rows (doc/failures/ring-duty-error.rst), and a duty range of 45 to 55 %
needs a duty-cycle corrector in kalo_inject. The floor of the injected
stage at the best point is over the 0.3 degree budget of the edge row.
The bench takes 17.4 CPU minutes at tt against about 5, mostly in
the 50 ps locked runs, so its windows and the walk need shortening before
it goes into CI.
