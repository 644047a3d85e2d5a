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
doc/combiner.rst. Every circuit figure in this datasheet is from the
schematic, with junction areas and estimated wire loads. The core is not
drawn yet, so no figure is from an extracted layout, and there is no
layout plot.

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

The reference duty range of 49 to 51 % holds the edge error within
1 degree at tt (own rows duty49 and duty51 of the ring bench). The range
of an ordinary clock source, 45 to 55 %, needs a duty-cycle corrector that
is not built.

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
   ``make trim_curve`` (runs/trim_curve.csv), schematic.

A user finds the code from the pins. Starting at the code recorded for
the conditions (trim/codes.csv), the code with the smallest 45 MHz
sideband at rf is kept, probing at most four codes and never a code whose
carrier slips against nine times the reference. The mismatch bench uses
exactly this procedure. The recorded codes are listed below.

=============== ======= ==============================
Conditions      Codes   Free-running detuning
=============== ======= ==============================
tt              12, 13  +0.43 and -0.06 %
ss_cold         26, 27  +1.30 and -0.77 %
ff_hot          5, 6    -0.02 and -2.68 %
=============== ======= ==============================

Two crossings of the specified ranges have no code: fast process at
1.62 V and 85 C, where the ring runs faster than the slowest code allows,
and fast process at 1.98 V and 85 C with high resistors
(runs/trim_sweep.md).

5. Performance
==============

The table below gives the worst figure of each row at each sign-off
corner, in the high range unless the row names the low range. Every figure
comes from the sign-off run of commit 7711089 (``bash .ci/run`` in a
clean clone, which runs ``signoff run signoff/kalo_tx.toml``) and is
schematic. The model bench's figures and the plots of figures 2 to 4 come
from the same run. The bench of
each row is named in parentheses.

=============================================== ============= ============= ============= =====================
Row (bench)                                     tt            ss_cold       ff_hot        Limit
=============================================== ============= ============= ============= =====================
correct flips of two toggles, each code (tx)    2, low 2      2, low 2      2, low 2      at least 2
slips over 2 us, both codes (tx)                0, low 0      0, low 0      0, low 0      0
flip settling to 10 degrees (tx)                15.4 ns,      8.4 ns,       23.9 ns,      at most 50 ns
                                                low 11.8 ns   low 12.2 ns   low 17.2 ns
output power, high range (tx)                   -12.21 dBm    -12.33 dBm    -11.94 dBm    at least -14 dBm
output power, low range (tx)                    -16.17 dBm    -16.37 dBm    -15.88 dBm    at least -20 dBm
supply power, high range (tx)                   0.807 mW      0.628 mW      1.183 mW      at most 0.9 mW at tt
supply power, low range (tx)                    0.701 mW      0.541 mW      1.052 mW      stretch 0.35 mW at tt
45 MHz spur at the load, worse data value (tx)  -53.1 dBc,    -42.8 dBc,    -51.8 dBc,
                                                low -45.4     low -49.4     low -46.7
largest device voltage, own row stress (tx)     2.04 V,       2.13 V,       2.18 V,       at most 1.98 V
                                                low 1.96 V    low 1.76 V    low 2.18 V
lock range in free-running detuning (ring)      -4.56 to      -3.27 to      -5.68 to
                                                +2.43 %       +2.80 %       +1.98 %
lock margin, own row (ring)                     2.0 %         1.5 %         2.0 %         at least 1.0 %
start from the worst phase, own row (ring)      402 ns        358 ns        313 ns        at most 500 ns
model against transistors, output power (model) 0.49 dB,      0.49 dB,      0.67 dB,      at most 1 dB
                                                low 0.04 dB   low 0.01 dB   low 0.12 dB
bias core current after a ramp (bias_start)     2.20 uA       1.68 uA       3.00 uA       at least 1.0 uA
=============================================== ============= ============= ============= =====================

Further rows of the trim, the bias and the injection driver are listed
in the README with their figures. The stress row misses at every corner
in the high range, on the output cascode (drain to source, with rf
swinging above vdd), and at ff_hot in the low range on an injection
driver (section 10).

.. figure:: img/spectrum.png

   Figure 2. Output spectrum in the load at tt, high range, data 0, over
   whole reference cycles of the locked ring (model bench, transistor run,
   schematic).

6. Power by block
=================

The model bench's transistor run lays out kalo_tx's blocks with a 0 V
source in each block's supply and reads the mean power of each over
0.5 to 0.75 us with data 0. The output stage draws its current from the
coil, so its power is the rest of the total from the board supply. The
table gives the power in uW (model bench, schematic).

=============================== ====== ======= ====== ======= ======= =======
Block                           tt     ss_cold ff_hot tt      ss_cold ff_hot
                                high   high    high   low     low     low
=============================== ====== ======= ====== ======= ======= =======
kalo_bias                       147    126     186    147     126     186
kalo_inject                     9      7       15     9       7       15
kalo_ring                       292    216     414    291     216     414
kalo_combiner buffers and logic 102    54      268    99      53      264
output current through the coil 257    223     301    154     139     174
total from the board supply     806    627     1183   701     541     1053
=============================== ====== ======= ====== ======= ======= =======

The high range draws 0.806 mW at tt against the row's 0.9 mW. The low
range draws 0.701 mW at tt, twice the stretch row's 0.35 mW. At tt
kalo_bias draws 147 uW against the plan's 60 uW, and kalo_combiner with
its output current 359 uW against 220 uW. The buffers' power rises about
five times from ss_cold to ff_hot.

7. Mismatch
===========

The mismatch bench runs eight fixed-seed samples of the whole IP at tt
in the high range. Each sample starts at the recorded code, chooses its
code from the pins by the procedure of section 4 and is measured with
data 0 and data 1. Figure 3 shows the edge error and spur of each sample.

====== ===== ============== =========
Sample Code  Edge error     Spur
====== ===== ============== =========
1      13    0.47 degrees   -40.0 dBc
2      11    0.55 degrees   -43.5 dBc
3      11    0.40 degrees   -47.9 dBc
4      16    0.78 degrees   -40.3 dBc
5      16    0.63 degrees   -47.4 dBc
6      14    0.33 degrees   -46.2 dBc
7      11    1.78 degrees   -40.6 dBc
8      14    2.08 degrees   -33.4 dBc
====== ===== ============== =========

Samples 7 and 8 miss the 1 degree edge row. The search from the pins
keeps the code with the smallest 45 MHz sideband, which with the buffered
combiner hardly moves with detuning, so those samples end about 1.5 %
detuned (doc/failures/mismatch-recorded-code.rst). Every sample meets the
-30 dBc spur row, and seven of eight the -36 dBc stretch row.

.. figure:: img/mismatch_edges.png

   Figure 3. Edge error and 45 MHz spur of each mismatch sample at tt
   (mismatch bench, schematic).

The samples have not been run at ss_cold or ff_hot.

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
equation against the reference. The bench then runs the whole IP on
transistors for 0.9 us at the same code and range (start from the bias's
operating point with the ring set by .ic, output power over 0.5 to
0.75 us, one data toggle at 0.75 us), and prints the absolute difference
of the two powers as pout_error_db (row model_pout, at most 1 dB).

The table lists the parameters and results at each corner and range
(model bench, block runs schematic, figures from the model and from the
transistor run).

=========================== ======= ======= ======= ======= ======= =======
Figure                      tt      ss_cold ff_hot  tt      ss_cold ff_hot
                            high    high    high    low     low     low
=========================== ======= ======= ======= ======= ======= =======
code                        13      27      5       13      27      5
d_free (%)                  -0.06   -0.77   -0.02   -0.06   -0.77   -0.02
walked lock range (%)       -4.56   -3.27   -4.52   -4.56   -3.27   -4.52
                            to 1.94 to 2.74 to 1.98 to 1.94 to 2.74 to 1.98
i1, block run (uA)          188.7   185.5   199.4   113.1   109.7   118.3
h_peak (ohm)                438.5   439.8   436.3   441.3   442.2   440.0
f_tank (MHz)                407.25  407.25  407.00  407.50  407.50  407.50
loaded Q                    11.68   11.71   11.63   11.73   11.76   11.71
output power, model (dBm)   -11.72  -11.84  -11.27  -16.13  -16.37  -15.76
output power, transistors   -12.20  -12.33  -11.94  -16.17  -16.37  -15.88
pout_error_db (row 1 dB)    0.49    0.49    0.67    0.04    0.01    0.12
flip settling, model (ns)   12.8    12.8    11.8    13.5    13.6    13.5
flip settling, transistors  7.5     6.1     5.8     14.7    12.3    14.6
pull-in, model (ns)         724     1137    724     724     1137    724
PRBS rms phase error (deg)  3.01    3.01    3.02    3.00    3.00    3.00
=========================== ======= ======= ======= ======= ======= =======

The model reads 0.5 to 0.7 dB above the transistors in the high range and
within 0.12 dB in the low range. The PRBS row reports the rms phase error
of the model over 64 bits of a PRBS7 at 120 kbps. It is about 3 degrees at
every corner and is set by the flips themselves, during which the
envelope passes through zero.

.. figure:: img/flip.png

   Figure 4. Output and carrier phase at a data toggle, transistors and
   model, tt, high range (model bench, schematic and model).

The model's pull-in time uses Adler's equation with the walked lock range
and reads 0.7 to 1.1 us, while the ring bench's starts settle in 313 to
402 ns. The injection's phase characteristic is steeper near the lock
point than a sine (doc/phase_noise.rst, section 4), so the model's pull-in
is conservative. The model takes a flip as an instant reversal of the
tank's drive, and its settling is compared with the transistors' in the
table above for information only.

9. Phase noise
==============

The phase noise below is an estimate from .noise on the schematic
(doc/phase_noise.rst, runs/phase_noise.md, bench phase_noise). ngspice has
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

- Device voltage (own row stress): 2.04 to 2.18 V against 1.98 V, on the
  output cascode in the high range at every corner and on an injection
  driver at ff_hot in the low range.
- Edge spacing with mismatch: samples 7 and 8 at tt read 1.78 and
  2.08 degrees against 1 degree (section 7). The spacing is judged on the
  schematic, while the specification judges it on the extracted core.
- The drawn core: kalo_ring with its injection devices is not drawn, so
  nothing is extracted, there is no layout plot, and the planted layout
  fault does not exist.
- Mismatch at ss_cold and ff_hot has not been run.
- Reference duty cycle: 49 to 51 % holds at tt, while 45 to 55 % needs a
  duty-cycle corrector.
- Trim: the span is 1.82 to 1.84 : 1 against the own row's 2 : 1, the
  coarse steps leave up to 2.7 % of detuning at ff_hot, and two crossings
  of the specified ranges have no code.
- Bias: kalo_bias settles in 1.8 to 1.9 us after a 100 ns supply ramp
  against the own row's 1 us, and its replicas shift by 0.11 to 0.18 %
  under the 405 MHz ring load against 0.1 %.
- Low-range supply power is 0.701 mW at tt against the 0.35 mW stretch
  row.

The phase_noise bench is listed in signoff/kalo_tx.toml but no row reads
it, so the sign-off run does not run it. Its figures in section 9 come
from the runs recorded in runs/phase_noise.md.
