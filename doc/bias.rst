.. ------------------------------------------------------------------------
.. bias.rst
.. kalo_bias constant-gm bias and trim
.. ------------------------------------------------------------------------

==========================================
kalo_bias: bias and starving-current trim
==========================================

1. Design
=========

kalo_bias sets the starving current of the ring (vbn, vbp) and the tail
bias of the combiner (vbtail) from a constant-gm core through one 5-bit
segmented trim DAC. It holds 114 devices (MOSFETs and resistors). Every
figure below is from the schematic (circuits/kalo_bias.spice) simulated
with ngspice through ``signoff sim``, and each names its bench.

The core is a beta multiplier in weak inversion. xm1 and xm2 (eight
fingers of xm1, K = 8) share their gates, xr1 (2 by 220 um of res_high_po)
sits under xm2, and the pfet mirror xm3, xm4 forces equal branch currents
of about 2.2 uA at tt. The mirror pfets are 6 um long, short enough that
the core settles within about 1 us of the ramp. A start-up leg turns the
core on and then off: the long pfet xs1 holds the kick node high and xs3
pulls pg down until xs2, a copy of xm1, sees core current and pulls the
kick node low. While the kick node is high, xs4 and xs5 also pull the DAC
gate line ps and vbp down, because their diodes would otherwise slew them
from vdd for several microseconds.

A falling share is added without a second loop. xm9 copies the core
current into the weak-inversion diode xmd, which is shunted by xrc. xrc
takes the diode voltage over its resistance, which falls with temperature,
and xmd takes the rest. xm10 (four thirds of xm3) less the copy xme leaves
a third of the core current plus the xrc current in the diode xns. xnc
copies it into xps, the diode of the DAC gate line ps.

The DAC branches are pfets on ps. Every branch conducts at all times and a
pair of pfet switches steers it to vbn or to vss, so no device on ps
changes state when the code changes. The sum flows into xnd, an nfet diode
at 1/1.38 of the density of the ring's starving nfets, which gives vbn. xnp
copies 3.5 times the xnd current into xpd, a pfet diode at 1/1.38 of the
density of the ring's starving pfets, which gives vbp, and xpt copies xpd
into xtd, which gives vbtail. vbp and vbtail therefore follow the trimmed
current. The block draws 127 uW at code 16 and tt (section 3).

The output currents are set by settling rather than by power. The ring
puts about 2800 um2 of gate on vbp and 1000 um2 on vbn, and the diodes' gm
sets the time constant of each line. The DAC, its unselected branches
included, runs at the current of the vbn line, so that line is kept at
half the current that it once had, and the vbp branch, which follows it,
carries enough for the two poles together to settle a code step within
0.5 us (doc/failures/tx-power-wire-loads.rst). xcp is a MOS capacitor on
vbp (to vdd).

The trim pins are CMOS levels. Each pin drives an inverter for its
complement, and three gates decode codes 8 and up, 20 and up and 24 and up.
The decoder draws no static current.

2. Ports
========

The ports are listed below in netlist order.

+----------------+-----------+----------------------------------------------+
| Port           | Direction | Description                                  |
+================+===========+==============================================+
| vdd, vss       | supply    | 1.62 to 1.98 V, ground                       |
+----------------+-----------+----------------------------------------------+
| trim4 to trim0 | input     | trim code, CMOS levels, through 1 kohm       |
+----------------+-----------+----------------------------------------------+
| vbn            | output    | 18 ring starving nfets (20/2 um) and 18      |
|                |           | injection limiters (4/2 um)                  |
+----------------+-----------+----------------------------------------------+
| vbp            | output    | 18 ring starving pfets (60/2 um) and 18      |
|                |           | injection limiters (12/2 um)                 |
+----------------+-----------+----------------------------------------------+
| vbtail         | output    | 16 combiner tail units (2/1 um)              |
+----------------+-----------+----------------------------------------------+

3. Trim law
===========

The law has a fine region in the middle and coarse steps on either side.
Inside each region the branches of a bit share one length and differ only
in finger count, so the binary ratios hold over the corners. The DAC
current in units of one 2/4 um finger of xb0 is given below.

+-------+--------------------------------------+----------------+
| Codes | DAC current                          | Step           |
+=======+======================================+================+
| 0-7   | 28 + 0.79 c                          | 0.79 (2.9 %)   |
+-------+--------------------------------------+----------------+
| 8-19  | I(8) + 0.20 (c - 8)                  | 0.20 (0.58 %)  |
+-------+--------------------------------------+----------------+
| 20-23 | I(19) + 1.02 (c - 19)                | 1.02 (3.0 %)   |
+-------+--------------------------------------+----------------+
| 24-31 | I(23) + 1.11 (c - 23)                | 1.11 (2.9 %)   |
+-------+--------------------------------------+----------------+

The 28 base fingers (xb0) are on in every code. The bases xa8, xa16, xa20
and xa24 are steered in at codes 8, 16, 20 and 24, and the groups gl, gf,
gh and gt carry the steps of their region. Linear steps in each region lose
some span against a geometric law, and with at least 10 fine steps of at
most 0.6 % and no other step above 3.0 % the law cannot span more than
about 1.97 : 1. The measured span is 1.80 to 1.82 : 1 (below).

The measured law is listed below (``make bias_trim`` at each corner on
commit ca1cd0d, schematic).
The fine steps are those into codes 9 to 19 and the outer steps the rest.

+----------------------------------------+--------+---------+--------+
| Figure                                 | tt     | ss_cold | ff_hot |
+========================================+========+=========+========+
| trim_span                              | 1.807  | 1.810   | 1.797  |
+----------------------------------------+--------+---------+--------+
| trim_step_mid_pct                      | 0.581  | 0.578   | 0.576  |
+----------------------------------------+--------+---------+--------+
| trim_step_outer_pct                    | 2.96   | 2.96    | 2.95   |
+----------------------------------------+--------+---------+--------+
| trim_reversals                         | 0      | 0       | 0      |
+----------------------------------------+--------+---------+--------+
| fine region, codes 8 to 19, below and  | 3.03,  | 3.03,   | 3.00,  |
| above its centre (%)                   | 3.13   | 3.12    | 3.09   |
+----------------------------------------+--------+---------+--------+
| centre of the fine region (uA)         | 90.16  | 77.61   | 106.14 |
+----------------------------------------+--------+---------+--------+
| nfet replica at code 16 (uA)           | 91.47  | 78.74   | 107.65 |
+----------------------------------------+--------+---------+--------+
| pfet replica at code 16 (uA)           | 76.90  | 65.18   | 91.58  |
+----------------------------------------+--------+---------+--------+
| tail unit current at code 16 (uA)      | 10.17  | 9.83    | 10.50  |
+----------------------------------------+--------+---------+--------+
| trim_settle_ns (both replicas to 0.1 %)| 480    | 477     | 489    |
+----------------------------------------+--------+---------+--------+
| bias_power_uw at code 16               | 127.4  | 97.7    | 167.7  |
+----------------------------------------+--------+---------+--------+

4. Codes at the corners
=======================

The output mirrors (xnd, xnp, xpd and xpt) set where the ring's need falls
in the law. They were scaled so that the typical best point of the locked
ring, with the buffered combiner as its load, lies in the middle of the
fine region, and so that a tail unit carries about 10.7 uA there. The
drawn core carries about 29 fF of wiring on each node against the 10 fF
that the schematic's estimate held, so its free-running frequency at a
given code fell by 21 to 23 % (doc/failures/layout-node-load.rst). The
diodes xnd, xnp and xpd were then narrowed by 1.32, which gives the ring
1.32 times the current at every code, and xpt with them, so the tail
unit is unchanged. The routes from the core to the combiner's edge buffers
and the combiner's own wire load estimates needed about 7 % more current
at tt (the records of ``make trim`` at commits 730139b and 170fbbd,
extracted core), and with the lighter edge buffers the scale was raised to 1.38 in
all (doc/failures/tx-power-wire-loads.rst). The recorded sweep on the
extracted core (trim/codes.csv, written by ``make trim`` and described in
runs/trim_sweep.md) places the pairs as listed below. The step is the
difference of the pair's free-running detuning in that record.

+---------------------------+-----------+----------------------------------+
| Condition                 | Codes     | Region                           |
+===========================+===========+==================================+
| tt                        | 10 and 11 | fine, 0.4 % step                 |
+---------------------------+-----------+----------------------------------+
| ss_cold                   | 29 and 30 | upper coarse, 1.4 % step         |
+---------------------------+-----------+----------------------------------+
| ff_hot                    | 1 and 2   | lower coarse, 2.7 % step         |
+---------------------------+-----------+----------------------------------+
| ss, 1.98 V, -20 C         | 22 and 23 | upper coarse, 2.2 % step         |
+---------------------------+-----------+----------------------------------+
| ss, 1.62 V, -20 C, res low| 11 and 12 | fine, 0.3 % step                 |
+---------------------------+-----------+----------------------------------+
| ff, 1.98 V, 85 C, res high| 23 and 24 | upper coarse, 2.7 % step         |
+---------------------------+-----------+----------------------------------+

At fast process, 85 C and 1.62 V the same record gives codes 1 and 2, in
the lower coarse segment with a 1.8 % step.

5. Start-up and settling
========================

bias_start ramps vdd from 0 V in 100 ns or 1 ms with code 16 on the pins.
It reads the core current (drain current of xm1) at the end of the run,
and settle_ns, the last time either replica is outside 0.1 % of its
current 10 us after the ramp, counted from the start of the ramp. The
figures are from ``make bias_start`` at each corner on commit ca1cd0d
(schematic).

+---------------------------------+--------+---------+--------+
| Figure                          | tt     | ss_cold | ff_hot |
+=================================+========+=========+========+
| iref_ua, 100 ns ramp            | 2.20   | 1.68    | 3.00   |
+---------------------------------+--------+---------+--------+
| settle_ns, 100 ns ramp          | 1216   | 1861    | 1339   |
+---------------------------------+--------+---------+--------+

The core settles within about 1 us. The DAC gate line ps and the two
outputs set settle_ns: after the start-up pulls release them, vbn and vbp
approach their final values with time constants near 0.2 us, so 0.1 % takes
1.2 to 1.9 us (doc/failures/bias-output-settling.rst). A code step
settles within 0.5 us (trim_settle_ns above). The whole-IP benches start
from the bias's operating point, so this start time does not enter them.

With the start-up leg disconnected (tests/faults/bias_startup_open.patch)
the core current read 1.6e-6 uA at tt with the 100 ns ramp and 2.2e-8 uA
at ss_cold with the 1 ms ramp (bias_start, schematic, fault run of the
sign-off of commit 69b0a92). At ff_hot the core still starts from leakage
with the 1 ms ramp, so the fault is caught at tt and ss_cold.

6. Ripple
=========

bias_start switches the drains of two starving nfets and two starving
pfets between vdd/2 and 0.1 V from the rail at 405 MHz, 10 us after the
ramp, both rails in phase so that they do not cancel. vbias_ripple_pct is
the shift of either replica's mean current over the last 0.5 us of
switching from its current before the switching, in percent. The swing at
405 MHz itself (swing_n_pct, swing_p_pct) is printed for information.
The figures are from ``make bias_start`` at each corner on commit ca1cd0d
(schematic).

+-------------------------------+--------+---------+--------+
| Figure                        | tt     | ss_cold | ff_hot |
+===============================+========+=========+========+
| nfet replica mean shift (%)   | 0.051  | 0.046   | 0.054  |
+-------------------------------+--------+---------+--------+
| pfet replica mean shift (%)   | 0.149  | 0.136   | 0.151  |
+-------------------------------+--------+---------+--------+

With 400 um2 of MOS capacitor on both lines the pfet shift read 0.09 % at
tt, but the capacitor on vbn slowed a code step past 0.5 us, so the vbn
capacitor was removed. The vbp line misses 0.1 % at every corner.

7. Matching
===========

A Pelgrom estimate from the kit's threshold constants (3.36 mV um for the
nfet, 5.86 mV um for the pfet) and gm/I read from the device sizes gives
the shares below for 1 sigma of the nfet replica current. The estimate was
made before the later sizing changes, which doubled xnc and xps,
shortened the core mirror from 16 to 6 um (larger shares for xm9 and
xm10), and then halved the DAC branches and xnd (larger shares for xps,
xb0 and xnd), and it has not been redone. No
mismatch simulation of kalo_bias alone has been run; the mismatch bench
shows the effect on the whole transmitter.

+-------------+------------------------------------+-----------+
| Pair        | Role                               | Share (%) |
+=============+====================================+===========+
| xns, xnc    | sum into the DAC reference         | 1.2       |
+-------------+------------------------------------+-----------+
| xps, xb0    | DAC reference and base             | 1.0       |
+-------------+------------------------------------+-----------+
| xm10, xm3   | four thirds of the core current    | 0.5       |
+-------------+------------------------------------+-----------+
| xme, xmd    | copy of the falling-share diode    | 0.45      |
+-------------+------------------------------------+-----------+
| xm9, xm3    | copy into the falling share        | 0.4       |
+-------------+------------------------------------+-----------+
| xnd         | vbn diode against the ring         | 0.35      |
+-------------+------------------------------------+-----------+
| xm1, xm2    | core pair                          | 0.3       |
+-------------+------------------------------------+-----------+

The sum (root sum of squares) is about 1.8 %, against 1 %. Halving the DAC
branches and xnd raises the share of xps with xb0 to about 1.1 % and that
of xnd to about 0.5 %, which takes the sum to about 1.9 % (arithmetic on
the table, not simulated). xns, xnc, xps
and xb0 run in moderate inversion at a few uA and must move to strong
inversion (longer devices) to meet the budget.

8. Limits
=========

The open points are listed below.

- Power is 127 uW at tt and 168 uW at ff_hot at code 16, against about
  60 uW, because row trim_settle (at most 500 ns, read 477 to 489 ns) sets
  the current of the vbn and vbp branches.
- The replicas settle in 1.2 to 1.9 us after the ramp, against 1 us
  (doc/failures/bias-output-settling.rst).
- The pfet replica's mean shifts by 0.14 to 0.15 % under the ripple
  stimulus, against 0.1 %.
- The mismatch estimate is about 1.9 % against 1 % (section 7).
- The span is 1.80 to 1.81 : 1 against 2 : 1. No law with the required
  fine and outer steps can exceed about 1.97 : 1 (section 3).
