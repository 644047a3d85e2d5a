==========================================
kalo_bias: bias and starving-current trim
==========================================

1. Design
=========

kalo_bias sets the starving current of the ring (vbn, vbp) and the tail
bias of the combiner (vbtail) from a constant-gm core, through a 5-bit
segmented trim. Every figure in this document is from the schematic
(circuits/kalo_bias.spice) simulated with ngspice through ``signoff sim``,
and each names the run that produced it.

The core is a beta multiplier in weak inversion. xm1 and the eight units
xm2a to xm2h (K = 8) share their gates, four res_high_po segments of 2 by
57.4 um (xr1 to xr4, about 37 kohm) sit under xm2, and the pfet mirror
xm3, xm4 forces equal branch currents. The branch current is about 1.8 uA at tt and rises with
absolute temperature over the resistance.

A falling share is added without a second loop. xm9 copies the core
current into the wide diode xmd, which is shunted by the string xc1 to
xc6 (about 390 kohm). The string takes the diode voltage over its
resistance, which falls with temperature, and xmd takes the rest. xm10 (four thirds of xm3)
minus the copy xme leaves one third of the core current plus the string
current in xns. At tt and code 16 the mean starving current is 91.6 uA at
-20 C, 91.4 uA at 27 C and 89.8 uA at 85 C (scratch run with all 36
starving loads, schematic), so the trimmed current follows mainly the
resistor corner.

xnc copies four times the reference current into xps, the diode of the
DAC gate line ps. Three identical DACs hang on ps, each built from one
finger shape (pfet, 2 um by 8 um). DAC a feeds the starving-nfet diode
xnd, DAC b feeds the moderate-inversion diode xnw, whose two copies xns0
and xns1 feed the starving-pfet diode xpd, and DAC c feeds the tail diode
xtd. The diodes are scaled copies of the loads, so a ring starving nfet
or pfet carries 16 times the DAC current and a combiner tail unit about
twice it. Every DAC branch conducts at all times and a pair of pfet
switches steers it either to its output or to vss, so no device on ps
changes state when the code changes.

A start-up leg turns the core on at power-up and then switches itself
off. The kick node is pulled up by three 0.42 by 20 um pfets in series,
and while it is high xs3 pulls pg down. Once the core conducts, xs2 (a copy
of xm1) pulls the kick node below 25 mV and xs3 is off.

The trim pins are CMOS levels. Each pin drives a minimum inverter and its
complement, and a NOR, four NANDs and three inverters decode the segment.
The decoder draws no static current.

2. Ports
========

The ports are listed below in netlist order.

+---------+-----------+---------------------------------------------------+
| Port    | Direction | Description                                       |
+=========+===========+===================================================+
| vdd     | supply    | 1.62 to 1.98 V                                    |
+---------+-----------+---------------------------------------------------+
| vss     | supply    | ground                                            |
+---------+-----------+---------------------------------------------------+
| trim4,  | input     | segment select, CMOS levels                       |
| trim3   |           |                                                   |
+---------+-----------+---------------------------------------------------+
| trim2 to| input     | step inside the segment, CMOS levels              |
| trim0   |           |                                                   |
+---------+-----------+---------------------------------------------------+
| vbn     | output    | gate of the 18 ring starving nfets (20/2 um)      |
+---------+-----------+---------------------------------------------------+
| vbp     | output    | gate of the 18 ring starving pfets (60/2 um)      |
+---------+-----------+---------------------------------------------------+
| vbtail  | output    | gate of up to 24 combiner tail units (2/1 um)     |
+---------+-----------+---------------------------------------------------+

3. Figures
==========

The figures below are from bias_trim (``signoff sim CONFIG bias_trim
--corner C``, schematic) and bias_start (100 ns ramp). I_unit is the
drain current of a replica starving device with its drain held at vdd/2,
read at code 16. The power is the mean current of the block's own vdd pin
at code 16 times vdd.

+------------------------------+--------+---------+--------+
| Figure                       | tt     | ss_cold | ff_hot |
+==============================+========+=========+========+
| I_unit, nfet replica (uA)    | 91.3   | 80.1    | 104.8  |
+------------------------------+--------+---------+--------+
| I_unit, pfet replica (uA)    | 91.6   | 79.4    | 105.8  |
+------------------------------+--------+---------+--------+
| tail unit current (uA)       | 10.7   | 10.5    | 10.7   |
+------------------------------+--------+---------+--------+
| core current, iref_ua (uA)   | 1.84   | 1.36    | 2.54   |
+------------------------------+--------+---------+--------+
| power (uW)                   | 93     | 72      | 123    |
+------------------------------+--------+---------+--------+

The pfet and nfet replicas agree within 2.6 % over all 32 codes at tt,
within 5.5 % at the worst crossing (ff_hot with res and cap high), as
bias_trim's trim_np_worst_pct reports.

4. Trim law
===========

The code is 8 s + f, with s = trim[4:3] the segment and f = trim[2:0] the
step. In units of one DAC finger the DAC current is given below. A quarter
step is four fingers in series.

+---------+-------+-------------------------+------------------------+
| Segment | Codes | DAC fingers             | Step weights of f      |
+=========+=======+=========================+========================+
| 0       | 0-7   | 30 + weights of f       | 1, 2, 4                |
+---------+-------+-------------------------+------------------------+
| 1       | 8-15  | 38 + weights of f       | 1/4, 1/2, 1            |
+---------+-------+-------------------------+------------------------+
| 2       | 16-23 | 40 + weights of f       | 1/4, 1/2, 1            |
+---------+-------+-------------------------+------------------------+
| 3       | 24-31 | 43 + weights of f       | 1.25, 2.5, 5.25        |
+---------+-------+-------------------------+------------------------+

The 30 base fingers are on in every code. Segments 1 to 3 add 8 fingers,
segments 2 and 3 add 2, and segment 3 adds 3 more. The middle segments
share one set of quarter steps, so the step from code 15 to code 16 is
2 fingers less 7 quarter steps. Segment 3 uses unequal weights so that its
steps stay near 3 % while its reach grows.

The measured law is below (bias_trim at each corner, schematic). A step
is the rise of the nfet replica current from one code to the next. The
middle steps are those into codes 9 to 23, which include the boundary
from code 15 to 16, and the outer steps are the rest, which include the
boundaries 7-8 and 23-24.

+----------------------+--------+---------+--------+-------------+---------+-------------+-------------+
| Figure               | tt     | ss_cold | ff_hot | ff_hot,     | ss_cold,| ss_cold,    | ff_hot,     |
|                      |        |         |        | 1.62 V      | 1.98 V  | res low     | res high    |
+======================+========+=========+========+=============+=========+=============+=============+
| trim_span            | 1.771  | 1.771   | 1.766  | 1.769       | 1.767   | 1.760       | 1.778       |
+----------------------+--------+---------+--------+-------------+---------+-------------+-------------+
| trim_step_mid_pct    | 0.69   | 0.74    | 0.69   | 0.70        | 0.71    | 0.70        | 0.72        |
+----------------------+--------+---------+--------+-------------+---------+-------------+-------------+
| trim_step_outer_pct  | 3.49   | 3.46    | 3.51   | 3.52        | 3.45    | 3.43        | 3.54        |
+----------------------+--------+---------+--------+-------------+---------+-------------+-------------+
| trim_reversals       | 0      | 0       | 0      | 0           | 0       | 0           | 0           |
+----------------------+--------+---------+--------+-------------+---------+-------------+-------------+
| trim_settle_ns       | 337    | 303     | 374    | 383         | 297     | 278         | 419         |
+----------------------+--------+---------+--------+-------------+---------+-------------+-------------+

The middle segments meet the 0.8 % bar and the outer segments the 3.6 %
bar at every corner and crossing. The span is 1.77 : 1, short of the
plan's 2 : 1, for a reason of arithmetic. With three binary step bits a
segment whose steps are at most r spans at most 1 + 7 r + 5 r^2 + r^3,
which is 1.057 for 0.8 % and 1.259 for 3.6 %. With the three boundaries
the whole law then spans at most 1.91 : 1 (1.97 : 1 if the boundary
between the middle segments takes an outer step), and the quarter-finger
resolution costs the rest. The stricter goal of 0.8 % steps over all 32
codes (1.28 : 1) is not reachable either, because the res_high_po sheet
corner alone moves the current by 1.32 : 1 (280 to 370 ohm per square),
and a constant-gm current cannot fall slower than 1/R. The measured need
(section 5) is covered by the segmented law.

5. Spread and trim codes
========================

The free-running ring (injection gates at vss, 30 fF of combiner load on
every node) was run on kalo_bias at code 16 at the three corners and the
four crossings. runs/bias_spread.md holds every frequency with its run,
both for the core alone and for the design with the falling share.

The frequencies at code 16 are listed below (runs/bias_spread.md,
schematic). Without the falling share the spread is 1.85 : 1, and with it
1.36 : 1. The rest follows the resistor corner, with both slow cases at
res high and both fast ones at res low.

+------------------------------+-------------+-------------------+
| Corner                       | core alone  | with the falling  |
|                              | (MHz)       | share (MHz)       |
+==============================+=============+===================+
| tt                           | 46.49       | 46.50             |
+------------------------------+-------------+-------------------+
| ss_cold                      | 33.30       | 38.47             |
+------------------------------+-------------+-------------------+
| ff_hot                       | 61.53       | 52.19             |
+------------------------------+-------------+-------------------+
| ff, 1.62 V, 85 C, res low    | 56.89       | 51.13             |
+------------------------------+-------------+-------------------+
| ss, 1.98 V, -20 C, res high  | 35.36       | 41.48             |
+------------------------------+-------------+-------------------+
| ss, 1.62 V, -20 C, res low   | 41.49       | 47.23             |
+------------------------------+-------------+-------------------+
| ff, 1.98 V, 85 C, res high   | 47.73       | 38.53             |
+------------------------------+-------------+-------------------+

At the end codes the slowest case (ss_cold, code 31) runs at 45.92 MHz
and the fastest (ff_hot, code 0) at 39.41 MHz, so every case reaches
45 MHz. The margin is 2.0 % of frequency at the top and 12.4 % at the
bottom. The estimated codes for 45 MHz are near 10 at tt, 29 to 30 at
ss_cold, 27 to 28 at ff with res high, and 4 to 5 at ff_hot. The ring
frequency rises only as the 0.65 power of I_unit at ss_cold, so the
1.36 : 1 frequency spread asks for about 1.5 : 1 of current.

The law is placed low on purpose. The typical corner lands near code 10,
inside the middle segments, and the top end keeps a small margin for the
slowest case. A mismatch sample more than 2 sigma slow at tt needs a code
below 8 and gets the 3 % steps of segment 0. If the final loads move the
ring, the whole law can be shifted by the finger count of xps (one finger
moves every code by about 2 %).

6. Start-up
===========

bias_start ramps vdd from 0 V in 100 ns or 1 ms with code 16 on the pins
and reads the core current 20 us after the ramp. The core current is the
drain current of xm1, the diode of the core's first branch, read as the
device's own id (``@m.xb.xm1.msky130_fd_pr__nfet_01v8[id]``). The bench
also prints iref_start_ua, the same current at t = 0, which is 0 in every
run because the deck starts from vdd = 0.

The core current 20 us after the ramp is listed below (bias_start, schematic).

+-----------------+-----------------+-----------------+
| Corner          | 100 ns ramp     | 1 ms ramp       |
+=================+=================+=================+
| tt              | 1.84 uA         | 1.84 uA         |
+-----------------+-----------------+-----------------+
| ss_cold         | 1.36 uA         | 1.36 uA         |
+-----------------+-----------------+-----------------+
| ff_hot          | 2.54 uA         | 2.54 uA         |
+-----------------+-----------------+-----------------+
| ff, 1.62 V, 85 C| 2.45 uA         | 2.45 uA         |
+-----------------+-----------------+-----------------+
| ss, 1.98 V,     | 1.44 uA         | 1.44 uA         |
| -20 C           |                 |                 |
+-----------------+-----------------+-----------------+
| ss, res low     | 1.84 uA         | 1.84 uA         |
+-----------------+-----------------+-----------------+
| ff, res high    | 1.90 uA         | 1.90 uA         |
+-----------------+-----------------+-----------------+

With the start-up leg disconnected (tests/faults/bias_startup_open.patch)
the same runs read between 0.36 pA and 0.71 nA, so the core has no other
way out of its zero state.

The outputs take longer than the core. After a 100 ns ramp at tt the
average of the two replicas is within 1 % of its final value after 6.8 us
and within 0.1 % after 9.8 us (scratch power-up run of the bias_trim
loads at code 0, schematic). The slow part is the pfet gate line of the
core (pg), whose 54 by 18 um devices were sized for matching.

7. Matching
===========

A mismatch run of 40 fixed-seed samples at tt and code 16 (scratch bench
with all 18 starving loads of each type reporting through one ammeter,
``signoff sim --samples 40``, schematic) gives a standard deviation of
0.97 % for the mean of the nfet and pfet load currents, and 1.06 % for
each alone. With 0.8 % of ring frequency for 1 % of I_unit this is 0.78 %
of frequency (1 sigma), inside the 1 % budget. The largest shares, from
single-device threshold offsets of 1 mV in a scratch copy, are listed
below in percent of I_unit (1 sigma, mean of both replicas).

+--------+----------------------------------+------------+
| Device | Role                             | Share (%)  |
+========+==================================+============+
| xnd    | starving-nfet diode (3.1/5 um)   | 0.32       |
+--------+----------------------------------+------------+
| xm10   | sum, four thirds of the core     | 0.29       |
+--------+----------------------------------+------------+
| xps    | DAC reference diode              | 0.26       |
+--------+----------------------------------+------------+
| xpd    | starving-pfet diode (15.1/4 um)  | 0.24       |
+--------+----------------------------------+------------+
| xns    | reference diode of the sum       | 0.23       |
+--------+----------------------------------+------------+
| xm9    | copy into the falling share      | 0.22       |
+--------+----------------------------------+------------+
| xm1    | core diode                       | 0.18       |
+--------+----------------------------------+------------+
| xm3    | core pfet diode                  | 0.16       |
+--------+----------------------------------+------------+

These 21 devices add up (root sum of squares) to 0.77 %. The rest of the
0.97 % comes from the other DAC branches, the resistors and the kit's
width and length terms on the threshold offset, which the single-device
estimate leaves out.

8. Limits
=========

The open points are listed below.

- The block draws 93 uW at tt and 123 uW at ff_hot, against a budget of
  about 60 uW. The always-on DAC branches (about 26 uA at tt) and the vbp
  diode at one eighth of I_unit (11 uA) are the main parts. They were
  kept for settling and matching.
- After power-up the outputs need about 10 us to settle to 0.1 %
  (section 6). A whole-IP bench must let the bias settle before its lock
  window.
- trim_settle_ns covers steps between adjacent codes only. A jump over
  many codes settles more slowly, since vbp has a time constant near
  150 ns behind 12 pF of gate load.
- The span is 1.77 : 1 rather than 2 : 1 (section 4).
