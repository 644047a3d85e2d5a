.. ------------------------------------------------------------------------
.. datasheet.rst
.. kalo-edge transmitter datasheet
.. ------------------------------------------------------------------------

=====================================================
kalo-edge: 405 MHz BPSK transmitter for the MICS band
=====================================================

1. Description
==============

kalo-edge is a 405 MHz BPSK transmitter IP on SKY130 for the MICS band. A
45 MHz reference injection-locks a nine-stage pseudo-differential
current-starved ring. Every ring node carries an identical limited
pull-down and pull-up, and only those of stage 0 are driven, so the
injection loads all nodes alike (even-loading one-stage injection). An
edge combiner buffers the eighteen ring edges, combines them into nine
current pulses per reference cycle, which is a 405 MHz square-wave current
into an off-chip tank, and steers that current between two legs on the
data bit to flip the carrier phase by 180 degrees. A constant-gm bias with
a segmented 5-bit trim sets the ring's starving current and the output
tail. The high_range pin selects the full tail current or half of it.

::

    ref ──> kalo_inject ──> inj_p, inj_n ──> kalo_ring (9 stages, stage 0 injected)
                                                 │ p0..p8, n0..n8
    trim[4:0] ──> kalo_bias ── vbn, vbp ────────>┘
                      └─────── vbtail ──> kalo_combiner <── data, high_range
                                                 │ rf (open drain, cascoded)
                         off chip: 220 nH coil (Q 30), C1, C2, 50 ohm load

The blocks are described in doc/bias.rst, doc/ring.rst and
doc/combiner.rst, and the drawn core in doc/layout.rst. The core (kalo_ring
with its eighteen injection devices) is drawn by layout/kalo_ring.tcl and
every whole-IP figure in this datasheet simulates its capacitance-only
extraction. kalo_bias, kalo_inject and kalo_combiner are simulated from
their schematics, with junction areas. Each figure says which.

.. figure:: img/layout.png

   Figure 0. The drawn core, 192.0 by 171.7 um, written by
   ``make layout_png`` from the GDS of ``signoff extract``.

2. Ports
========

The top cell kalo_tx has the ports listed below.

============== ========= =====================================================
Port           Direction Description
============== ========= =====================================================
vdd, vss       supply    1.62 to 1.98 V
ref            input     45 MHz reference, CMOS levels, duty cycle 49 to 51 %
data           input     BPSK bit; 0 and 1 give carrier phases 180 degrees apart
high_range     input     1 selects the high range, 0 the low range (half the
                         tail current)
trim4 to trim0 input     starving-current code, trim4 the most significant bit
rf             output    open drain of the output cascode, to the coil and match
============== ========= =====================================================

The reference duty range of 49 to 51 % is meant to hold the edge error
within 1 degree at tt (own rows duty49 and duty51 of the ring bench). The
extracted core reads 0.82 degrees at 49 % and 1.01 degrees at 51 %, so
the 51 % end misses by 0.01 degree. The range of an
ordinary clock source, 45 to 55 %, needs a duty-cycle corrector that is not
built (doc/failures/duty-corrector-residual.rst).

3. Operating conditions
=======================

The IP is specified over the conditions below. The sign-off corners are
tt (1.8 V, 27 C), ss_cold (slow process, 1.62 V, -20 C, high resistors and
capacitors) and ff_hot (fast process, 1.98 V, 85 C, low resistors and
capacitors).

========================= =============================================
Condition                 Value
========================= =============================================
Supply                    1.62 to 1.98 V
Temperature               -20 to 85 C
Reference                 45 MHz, duty 49 to 51 %, 1 ns edges, driven
                          through 1 kohm in every bench
Output network            220 nH coil with Q of 30 to vdd, C1 0.58 pF in
                          series to the load, C2 3.7 pF across it, 50 ohm
                          load, 1 nH package leads, 0.1 pF pad
Supply decoupling         about 200 pF on die (in kalo_tx)
========================= =============================================

4. Trim procedure
=================

The ring's free-running frequency spreads about 2 : 1 over process,
supply and temperature, and the trim code brings it within the lock range
of the reference. The code law is segmented: codes 8 to 19 move the
starving current in fine steps of about 0.6 %, and the codes outside them
in coarse steps of about 3 %. Figure 1 shows the free-running frequency
against the code at the three sign-off corners.

.. figure:: img/trim_curve.png

   Figure 1. Free-running ring frequency against trim code, made by
   ``make trim_curve`` (runs/trim_curve.csv) on the schematic before the
   core was drawn and before the starving current was scaled by 1.32 for
   the drawn node load. It shows the shape of the law; the codes below
   come from the extracted core.

A user finds the code from the pins. Starting at the code recorded for
the conditions (trim/codes.csv), the code with the smallest 45 MHz
sideband at rf is kept, probing at most four codes and never a code whose
carrier slips against nine times the reference. Under mismatch the ring
can run free for some microseconds after a code step before the
injection captures it, and a sideband read in that time does not belong
to the code. A code is therefore judged only once its carrier holds its
phase against nine times the reference.

The mismatch bench follows this search with short probes. A probe steps
the code, waits 0.2 us and reads the sideband and the slips at rf over
the next 0.2 us. The measured windows of 0.3 us open at least 0.5 us
after the last code step. The bench counts a slip where the carrier's phase wanders
more than 90 degrees from its mean within a window (doc/measurement.rst,
section 5), so a ring that runs free but drifts less than that within
the window reads no slip. The bench can therefore keep a code that slips
slowly, or measure a code before the ring has locked again (section 7).

The recorded codes are listed below (``make trim``, extracted core,
trim/codes.csv).

=============== ======= ==============================
Conditions      Codes   Free-running detuning
=============== ======= ==============================
tt              10, 11  -0.54 and -0.97 %
ss_cold         29, 30  +1.45 and +0.02 %
ff_hot          1, 2    +2.14 and -0.53 %
=============== ======= ==============================

The four crossings of the specified ranges have codes too
(runs/trim_sweep.md, extracted core): 1 and 2 at fast process, 1.62 V and
85 C, 22 and 23 at slow process, 1.98 V and -20 C, 11 and 12 at slow
process with low resistors, and 23 and 24 at fast process with high
resistors.

5. Performance
==============

The table below gives the worst figure of each row at each sign-off
corner, in the high range unless the row names the low range. Every figure
comes from the sign-off run of commit 69b0a92 (``bash .ci/run`` in a
clean clone, which runs ``signoff run signoff/kalo_tx.toml``), with the
drawn core extracted and the other blocks schematic. The model bench's
figures and the plots of figures 2 to 4 come from the same run. The bench of
each row is named in parentheses.

=============================================== ============= ============= ============= =====================
Row (bench)                                     tt            ss_cold       ff_hot        Limit
=============================================== ============= ============= ============= =====================
correct flips of two toggles, each code (tx)    2, low 2      2, low 2      2, low 2      at least 2
slips over 2 us, both codes (tx)                0, low 0      0, low 0      0, low 0      0
flip settling to 10 degrees (tx)                17.9 ns,      7.6 ns,       26.7 ns,      at most 50 ns
                                                low 14.2 ns   low 14.8 ns   low 23.0 ns
output power, high range (tx)                   -11.98 dBm    -12.08 dBm    -11.93 dBm    at least -14 dBm
output power, low range (tx)                    -15.68 dBm    -15.62 dBm    -15.90 dBm    at least -20 dBm
supply power, high range, worse code (tx)       0.867 mW      0.697 mW      1.175 mW      at most 0.9 mW at tt
supply power, low range, worse code (tx)        0.766 mW      0.613 mW      1.050 mW      stretch 0.35 mW at tt
45 MHz spur at the load, worse data value (tx)  -48.8 dBc,    -41.5 dBc,    -47.4 dBc,
                                                low -43.2     low -43.8     low -45.8
largest device voltage, own row stress (tx)     2.01 V,       1.87 V,       2.11 V,       at most 1.98 V
                                                low 1.94 V    low 1.78 V    low 2.11 V
lock range in free-running detuning (ring)      -5.47 to      -4.48 to      -7.03 to
                                                +1.96 %       +2.45 %       +3.14 %
lock margin, own row (ring)                     2.5 %         1.0 %         1.0 %         at least 1.0 %
start from the worst phase, own row (ring)      447 ns        447 ns        269 ns        at most 500 ns
model against transistors, output power (model) 0.51 dB,      0.60 dB,      0.65 dB,      at most 1 dB
                                                low 0.11 dB   low 0.15 dB   low 0.07 dB
bias core current after a ramp (bias_start)     2.20 uA       1.68 uA       3.00 uA       at least 1.0 uA
=============================================== ============= ============= ============= =====================

Further rows of the trim, the bias and the injection driver are listed
in the README with their figures. The stress row misses at tt in the high
range on the output cascode (drain to source, at a data toggle that meets
an rf crest), and at ff_hot in both ranges on a latch pfet of the ring
(gate to source, from the ring node's swing past the rails), see section
10. The high range draws 0.867 mW at tt at the worse code of the pair,
3.7 % under the row's 0.9 mW, with an estimated wire load on every
switching net of kalo_combiner and on the eighteen routes from the core
to its edge buffers (doc/failures/tx-power-wire-loads.rst).

.. figure:: img/spectrum.png

   Figure 2. Output spectrum in the load at tt, high range, data 0, over
   whole reference cycles of the locked ring (model bench, transistor run,
   extracted core).

6. Power by block
=================

The model bench's transistor run lays out kalo_tx's blocks with a 0 V
source in each block's supply and reads the mean power of each over
0.3 to 0.55 us with data 0. The output stage draws its current from the
coil, so its power is the rest of the total from the board supply. The
table gives the power in uW (model bench, extracted core).

=============================== ====== ======= ====== ======= ======= =======
Block                           tt     ss_cold ff_hot tt      ss_cold ff_hot
                                high   high    high   low     low     low
=============================== ====== ======= ====== ======= ======= =======
kalo_bias                       125    115     152    125     115     152
kalo_inject                     13     10      19     13      10      19
kalo_ring                       379    286     518    379     286     518
kalo_combiner buffers and logic 102    66      208    99      63      203
output current through the coil 254    224     286    154     143     162
total from the board supply     873    700     1182   769     617     1054
=============================== ====== ======= ====== ======= ======= =======

This run reads 0.873 mW in the high range at tt, and the tx bench, which
the row power_high reads, 0.867 mW over its longer windows with both data
values at the worse code, against the row's 0.9 mW. The low range draws
0.769 mW at tt, more than twice the stretch row's 0.35 mW. kalo_ring draws
379 uW at tt, because the starving current was raised by 1.38 for the
drawn node load and the route loads. At tt kalo_bias draws 125 uW against
the plan's 60 uW, because row trim_settle sets the current of its vbn and
vbp branches (doc/bias.rst), and kalo_combiner with its output current
356 uW against 220 uW. The buffers' power rises about three times from
ss_cold to ff_hot.

7. Mismatch
===========

The mismatch bench runs eight fixed-seed samples of the whole IP at tt
in the high range, with the drawn core extracted. Each sample starts at the recorded code, chooses its
code from the pins by the procedure of section 4 and is measured with
data 0 and data 1. Figure 3 shows the edge error and spur of each sample.

====== ===== ========= ============== =========
Sample Code  Detuning  Edge error     Spur
====== ===== ========= ============== =========
1      10    +0.04 %   0.41 degrees   -41.5 dBc
2      9     -0.99 %   1.12 degrees   -34.6 dBc
3      11    -1.71 %   1.91 degrees   -34.3 dBc
4      9     +1.25 %   1.27 degrees   -38.6 dBc
5      10    +1.49 %   1.57 degrees   -36.2 dBc
6      10    +0.91 %   1.19 degrees   -35.8 dBc
7      10    +0.92 %   1.01 degrees   -35.5 dBc
8      13    +1.50 %   1.80 degrees   -31.9 dBc
====== ===== ========= ============== =========

Seven of the eight samples miss the 1 degree edge row, and each sample's
error follows its locked detuning (d = 18 t_s / T - 1 over the eight
uninjected stages). The search from the pins keeps the code
with the smallest 45 MHz sideband, which with the buffered combiner hardly
moves with detuning, so it does not tell the best code
(doc/failures/mismatch-recorded-code.rst). Every sample meets the -30 dBc
spur row, and three of eight the -36 dBc stretch row. The netlists without
the wire load estimates read 0.31 to 1.50 degrees with the same seeds
(doc/failures/tx-power-wire-loads.rst).

.. figure:: img/mismatch_edges.png

   Figure 3. Edge error and 45 MHz spur of each mismatch sample at tt
   (mismatch bench, extracted core).

The same eight samples were run at ss_cold and at ff_hot by ``make
mismatch_corners`` (runs/mismatch_corners.csv, from commit 51cd4bb, extracted
core, high range, the same circuits as the sign-off run). The table gives each sample's chosen code, the
detuning of the eight uninjected stages of the ring in its measured
window (d = 18 t_s / T - 1), and its figures.

====== ================================================= =================================================
Sample ss_cold                                           ff_hot
       code, detuning, edge error, spur                  code, detuning, edge error, spur
====== ================================================= =================================================
1      30, -0.47 %, 1.05 deg, -40.6 dBc                  2, +0.10 %, 0.45 deg, -43.7 dBc
2      30, -2.31 %, 2.82 deg, -34.6 dBc                  3, -5.13 %, 5.11 deg, -32.1 dBc
3      28, +2.12 %, 2.13 deg, -37.6 dBc                  3, -5.30 %, 5.36 deg, -32.6 dBc
4      31, -2.13 %, 2.82 deg, -39.0 dBc                  2, +0.98 %, 1.04 deg, -38.9 dBc
5      31, -0.65 %, 1.03 deg, -39.9 dBc                  3, -1.10 %, 1.19 deg, -38.1 dBc
6      30, +0.97 %, 1.35 deg, -35.9 dBc                  1, +3.28 %, 3.29 deg, -20.0 dBc, out of lock (b)
7      29, +1.84 %, 1.81 deg, -36.3 dBc                  2, +0.97 %, 1.02 deg, -35.0 dBc
8      30, +1.85 %, 2.05 deg, -28.8 dBc, out of lock (a) 2, +3.08 %, 3.11 deg, -33.1 dBc
====== ================================================= =================================================

Two of these records were measured out of lock, so their figures are not
those of a locked transmitter. (a) Sample 8 at ss_cold was measured
before the ring had locked again after the search's last code step, back
to code 30. (b) Sample 6 at ff_hot was kept at code 1, a code that slips
too slowly for its probe to count a slip; its measured windows count 2
slips. Neither is a miss of the -30 dBc
spur row, and the record holds no locked figure for these two samples.
In the other fourteen records the bench counted no slip; that count can
pass a slow slip (section 4), and their lock was not judged otherwise.

The edge row of 1 degree is missed by the other seven samples at ss_cold,
with 1.03 to 2.82 degrees, and by six of the other seven at ff_hot, with
up to 5.36 degrees, where the search left samples up to 2.3 % and 5.3 %
detuned, because the coarse trim steps at these corners and the sideband
criterion of the search both leave the code far from the best point
(doc/failures/mismatch-recorded-code.rst).

8. Real-number model
====================

The real-number model (model/kalo_tx.sv, run by Icarus through
kalo/model.py) covers records too long for transistors. It reads its
parameters from a file at run time, and the model bench
(benches/model.py, bench ``model``) makes that file at each corner and
range from short block runs, listed below.

=================== ====================================== =========================================
Parameter           Block run                              Model use
=================== ====================================== =========================================
d_free, lock range  kalo_bias, kalo_inject and kalo_ring    Adler's equation for lock and pull-in, with
                    with the combiner load; free-running    the detuning taken from the centre of the
                    frequency at the code, and the lock     walked range and half its width as the lock
                    range walked both ways by stepping      range
                    the reference
i1_a                kalo_bias, kalo_inject, kalo_ring and   drive current of the tank envelope
                    kalo_combiner, locked, rf held at vdd;
                    carrier component of the rf current
h_peak, f_tank, Q   board model and kalo_combiner at its    first-order envelope, time constant
                    operating point, AC; transimpedance     Q / (pi f_tank), detuning of the carrier
                    from rf to the 50 ohm load              from f_tank
=================== ====================================== =========================================

The tank is a first-order complex envelope driven by h_peak i1, whose
sign follows the data bit, so output power, flip settling and the phase
error over a record follow from it. The ring phase follows Adler's
equation against the reference. Beside the block runs, the bench runs the
whole IP on transistors for 0.7 us at the same code and range (start from
the bias's operating point with the ring set by .ic near its lock point,
output power over 0.3 to 0.55 us, one data toggle at 0.55 us), and prints
the absolute difference of the two powers as pout_error_db (row
model_pout, at most 1 dB).

The table lists the parameters and results at each corner and range
(model bench, block runs with the extracted core, figures from the model
and from the transistor run).

=========================== ======= ======= ======= ======= ======= =======
Figure                      tt      ss_cold ff_hot  tt      ss_cold ff_hot
                            high    high    high    low     low     low
=========================== ======= ======= ======= ======= ======= =======
code                        10      30      2       10      30      2
d_free (%)                  -0.54   +0.02   -0.53   -0.54   +0.02   -0.53
walked lock range (%)       -5.04   -4.48   -7.03   -5.04   -4.48   -7.03
                            to 1.96 to 2.02 to 2.97 to 1.96 to 2.02 to 2.97
i1, block run (uA)          192.8   193.7   197.8   116.8   117.2   114.8
h_peak (ohm)                453.3   453.7   450.5   454.9   455.9   452.1
f_tank (MHz)                409.50  409.50  409.25  409.50  409.75  409.25
loaded Q                    11.96   11.97   11.91   12.00   12.02   11.94
output power, model (dBm)   -11.46  -11.41  -11.26  -15.78  -15.77  -15.95
output power, transistors   -11.97  -12.01  -11.92  -15.67  -15.62  -15.88
pout_error_db (row 1 dB)    0.51    0.60    0.65    0.11    0.15    0.07
flip settling, model (ns)   18.8    18.8    18.3    18.9    19.4    18.3
flip settling, transistors  7.6     8.0     7.4     17.3    17.6    14.6
pull-in, model (ns)         718     724     498     718     724     498
PRBS rms phase error (deg)  2.93    2.93    2.93    2.93    2.92    2.94
=========================== ======= ======= ======= ======= ======= =======

The model reads 0.5 to 0.65 dB above the transistors in the high range
and within 0.15 dB in the low range. The PRBS row reports the rms phase error
of the model over 64 bits of a PRBS7 at 120 kbps. It is about 2.9 degrees at
every corner and is set by the flips themselves, during which the
envelope passes through zero.

.. figure:: img/flip.png

   Figure 4. Output and carrier phase at a data toggle, transistors and
   model, tt, high range (model bench, extracted core and model).

The model's pull-in time uses Adler's equation with the walked lock range
and reads 0.5 to 0.7 us, while the ring bench's starts settle in
269 to 447 ns. The injection's phase characteristic is steeper near the lock
point than a sine (doc/phase_noise.rst, section 4), so the model's pull-in
is conservative. The model takes a flip as an instant reversal of the
tank's drive, and its settling is compared with the transistors' in the
table above for information only.

9. Phase noise
==============

The phase noise below is an estimate from .noise on the schematic
(doc/phase_noise.rst, runs/phase_noise.md, bench phase_noise), recorded
before the core was drawn, with the schematic's estimate of 10 fF of
wiring on each ring node and the starving current before its scaling by
1.32. It has not been run again on the present design. ngspice has
no periodic noise analysis, so the ring's device noise is taken from
.noise at frozen crossing states, the bias noise as a common frequency
noise, and the injection lock as a first-order high-pass of 6.8 to
8.2 MHz measured in a locked transient. The reference's own noise is not
included, and neither is the noise of kalo_inject, kalo_combiner or the
supply. The table gives the estimate at the carrier in dBc/Hz.

============================== ======== ======== ========
Offset (estimate from .noise)  tt       ss_cold  ff_hot
============================== ======== ======== ========
100 kHz, locked                -89.3    -90.3    -88.4
1 MHz, locked                  -95.0    -95.8    -94.4
10 MHz, locked                 -119.4   -118.8   -118.7
1 MHz, free-running            -77.8    -79.0    -76.1
============================== ======== ======== ========

The noise of kalo_bias on vbn and vbp sets the free-running phase noise
up to a few MHz, 22 to 29 dB above the ring's own device noise.

10. Unmet and open items
========================

The items below are not met or not built. Each stands in
signoff/pending with its reason, and the sign-off run prints them.

- Device voltage (own row stress): 2.01 to 2.11 V against 1.98 V, on the
  output cascode at a data toggle in the high range at tt, and on a latch
  pfet of the ring at ff_hot in both ranges.
- Edge spacing with mismatch: seven of the eight samples at tt read 1.01
  to 1.91 degrees against 1 degree on the extracted core (section 7).
- Core spacing (own row core_spacing of signoff/kalo_ring.toml): the
  layout's share of the free-running core's crossing error reads 0.290
  and 0.646 degrees at tt and ff_hot against 0.25 (doc/layout.rst). The
  drawn core carries 29 to 32 fF of wiring on each ring node, about three
  times the schematic's estimate.
- Mismatch at ss_cold and ff_hot: of the eight samples of ``make
  mismatch_corners``, one at each corner was measured out of lock, sample
  8 at ss_cold before the ring had locked again after the search's last
  code step and sample 6 at ff_hot at a code that slips, so their figures
  are not those of a locked transmitter. The other seven at ss_cold and
  six of the other seven at ff_hot miss the 1 degree edge row, with up to
  2.82 and 5.36 degrees (extracted core, section 7). The bench's slip
  count can pass a slow slip (section 4,
  doc/failures/mismatch-out-of-lock.rst).
- Reference duty cycle: 51 % reads 1.01 degrees of edge error at tt
  against 1 degree (own row duty51), and 45 to 55 % needs a duty-cycle
  corrector (doc/failures/duty-corrector-residual.rst).
- Trim: the span is 1.80 to 1.81 : 1 against the own row's 2 : 1, and the
  coarse steps leave up to 2.5 % of detuning at ff_hot, where code 1 of
  the recorded pair runs free at +2.14 %.
- Crossings: every crossing has a pair of codes and locks at both in the
  tx bench, but the injection drivers' skew reads 21 and 36 ps at two of
  them against 12 ps (runs/crossings.md), and a ring latch pfet sees
  2.11 V at the two crossings at 1.98 V (runs/crossings_tx.md, extracted
  core). The high range gives -13.57 dBm at fast process, 1.62 V and 85 C.
- Bias: kalo_bias settles in 1.2 to 1.9 us after a 100 ns supply ramp
  against the own row's 1 us, and its replicas shift by 0.14 to 0.15 %
  under the 405 MHz ring load against 0.1 %. It draws 125 uW at tt against
  the plan's 60 uW.
- Supply power: 0.867 mW at tt in the high range meets the 0.9 mW row with
  3.7 % of margin, short of the 5 % that the power budget keeps. Low-range
  supply power is 0.766 mW at tt against the 0.35 mW stretch row.

The phase_noise bench is listed in signoff/kalo_tx.toml but no row reads
it, so the sign-off run does not run it. Its figures in section 9 come
from the runs recorded in runs/phase_noise.md.
