.. ------------------------------------------------------------------------
.. combiner.rst
.. Edge combiner datasheet and board model
.. ------------------------------------------------------------------------

=============
kalo_combiner
=============

1. Design
=========

kalo_combiner turns the eighteen edges of the nine-stage ring into a
405 MHz current into the off-chip tank. It contains nine edge buffers, two
legs of nine AND stacks, a steering pair on the data bit, a cascode to the
rf pin, and a tail of sixteen unit current sources split into two identical
segments.

Each ring stage k drives one edge buffer. The buffer holds an inverter on
p\ *k* (output a\ *k*), an inverter on n\ *k* (output b\ *k*) and a
cross-coupled latch between a\ *k* and b\ *k*. The latch makes both outputs
flip together when p\ *k* and n\ *k* cross, so b\ *k* follows p\ *k* and
a\ *k* follows n\ *k* with edges set by the differential crossing rather
than by the shape of either rail. The stacks are driven from the buffers
and never from the ring. This matters at the injected stage, whose
single-ended edges have a different shape from the others
(doc/failures/comb-spur-stage0.rst).

Each stack is two series nfets. In the p leg, stack k has its upper gate on
b\ *k* and its lower gate on b\ *k+1* (stack 8 closes on b0), so every buffer
output drives exactly one upper and one lower gate and every ring node
carries exactly one buffer input. Stack k conducts for one stage delay
(20 degrees of the 45 MHz reference) in every reference cycle. The nine
stacks of a leg conduct one after the other with gaps of the same length,
which gives a 405 MHz current at 50 % duty. The n leg repeats this on a0 to
a8, whose pulses fall half a carrier period later.

The steering pair connects one leg to the cascode source (node cs). Data 0
selects the p leg and data 1 the n leg, so a data toggle flips the carrier by
180 degrees without touching the ring. The complement of data is made by two
inverters inside the block. The unselected leg is isolated by its steering
device, so it carries no current to rf.

The lower stack devices share one tail node. Two identical series switches
connect it to the two segments of eight tail units. One switch gate is tied
to vdd and the other is driven by high_range through two inverters, so the
low range has exactly half of the tail current of the high range. Every tail
unit is a separate W=2 L=1 instance and mirrors the diode xtd on vbtail in
kalo_bias (W=1 L=1, half a unit).

The cascode gate is tied to vdd. It keeps the swing above vdd away from the
steering devices and the stacks. The cascode is placed in its own p-well
over a deep n-well tied to vdd, and the well is tied to its source cs, so it
has no body effect.

2. Ports
========

The ports are listed below in subcircuit order.

============== ========= ==================================================
Port           Direction Description
============== ========= ==================================================
vdd, vss       supply    1.62 to 1.98 V
p0 to p8       input     ring p rail, one buffer input each
n0 to n8       input     ring n rail, one buffer input each
data           input     BPSK bit, CMOS level, 0 selects the p leg
high_range     input     1 enables the second tail segment
vbtail         input     gate bias of the tail units, from kalo_bias
rf             output    open drain of the cascode, to pad, coil and match
============== ========= ==================================================

3. Devices
==========

All devices are sky130_fd_pr__nfet_01v8 except the pfets of the buffers and
inverters, which are sky130_fd_pr__pfet_01v8. Inverter widths are given as
pfet/nfet. Junction areas follow 0.29 W for ad and as and 2 W + 0.58 for pd
and ps. The sizes are given in the table below.

======================================== ===== ========= ====== ==========================================
Devices                                  Count W (um)    L (um) Reason
======================================== ===== ========= ====== ==========================================
xap, xan, xbp, xbn (buffer inverters)    36    1.0/0.5   0.15   small ring load and crowbar current,
                                                                edges far faster than the ring's
xrap, xrbp (buffer latch pfets)          18    0.5       0.15   half of the inverter pfets
xran, xrbn (buffer latch nfets)          18    0.42      0.25   half of the inverter nfets at the
                                                                minimum width, so the latch
                                                                regenerates without holding the state
xcas (cascode, isolated p-well on cs)    1     12        0.15   low drop at the slow trough
xstp, xstn (steering)                    2     12        0.15   low drop at the slow trough
xup, xlp, xun, xln (stacks)              36    4         0.15   full gate drive from the buffers
xswa, xswb (segment switch)              2     6         0.15   small drop at half of the tail current
xa, xb (tail units)                      16    2         1      mirror of the bias diode
xd1, xd2 (data inverters)                4     4/1.68    0.15   hold the steering gates against kickback
xh1, xh2 (range inverters)               4     1/0.42    0.15   static switch gate
======================================== ===== ========= ====== ==========================================

Every switching net carries a wire load estimate to vss, at about 0.1 fF
for each um of metal2, until the block is drawn. The ring inputs carry the
routes from the drawn core's ports, all of one length so that the ring
stays evenly loaded. The estimates are listed below.

=================================== ======= ===============================
Nets                                Load    Route
=================================== ======= ===============================
p0 to p8, n0 to n8 (ring inputs)    5 fF    core port to edge buffer, 50 um
a0 to a8, b0 to b8                  2 fF    buffer to two stack gates, 20 um
mp0 to mp8, mn0 to mn8              0.5 fF  metal1 jumper in the stack, 5 um
leg_p, leg_n                        4 fF    nine upper drains and a steering
                                            source, 40 um
tail                                8 fF    eighteen lower sources and two
                                            switches, 80 um
ta, tb                              2 fF    eight tail units, 20 um
cs                                  1 fF    steering drains to the cascode,
                                            10 um
db, dt                              2 fF    data inverter to a steering gate,
                                            20 um
rf                                  20 fF   to the IP edge
=================================== ======= ===============================

4. Sizing
=========

The ring edges take about 2 ns to swing, longer than the 1.235 ns stage
delay. The buffers must respond well within that time, otherwise their
delay follows the input slope and the injected stage's edges come out
early again. They are therefore built at minimum length, and their outputs
swing in a small fraction of the stage delay. The latch is half the
strength of the inverters. A stronger latch widens the hysteresis, so the
outputs flip at a larger differential input, and the delay then depends on
the differential slope, which is steeper at the injected stage.

The input inverters conduct from both rails while a slow ring edge passes
their threshold, and that crowbar current was most of the buffers' supply
power. At 1.0/0.5 um they draw less of it and still drive the two stack
gates and their 2 fF route in a small fraction of the stage delay
(doc/failures/tx-power-wire-loads.rst). The latch nfets are at the
minimum width, so they are 0.25 um long to stay at half the inverter's
strength.

Because the stack gates now swing rail to rail in a fraction of the stage
delay, the stacks no longer need the width that the slow, overlapping ring
edges required (doc/failures/comb-stack-drive.rst). Four micrometres carry
the pulse current with a small drop and keep the buffer load low.

The buffers present a much lighter load to the ring than the 20 um stacks
of the first cut. The ring's load is the buffer input and the 5 fF route
estimate on each node, and the scale of the trim law and the recorded
codes are fitted to it (doc/bias.rst, runs/trim_sweep.md).

The output swing is limited by the cascode. At the rf peak the selected leg
is idle and cs stops about one threshold below vdd, so the cascode sees a
drain-source voltage of the peak swing plus that threshold. With the body
on the substrate, that threshold carries the body effect of a source about
1 V above vss. The isolated well removes it, so cs idles higher and the
same swing gives a lower drain-source peak. The well also lowers the drop
of the cascode at the trough, which raises the output power a little. The
well junctions are reverse biased by vdd less cs (p-well to deep n-well)
and by vdd (deep n-well to substrate), both within the supply.

5. Board model
==============

benches/kalo_board.spice is a testbench fixture and not part of the IP. Its
ports are board_vdd, board_vss, die_vdd, die_vss, die_rf and out, where out is
the 50 ohm load node. Its values are given in the table below.

=========================== ========== ==========================================
Element                     Value      Note
=========================== ========== ==========================================
vdd, vss and rf leads       1 nH, 0.5  package, in each lead
                            ohm
pad                         0.1 pF     die rf to die vss
coil                        220 nH,    Q of 30 at 405 MHz, board rf to board vdd
                            18.7 ohm
C1                          0.58 pF    series, board rf to out
C2                          3.7 pF     shunt at out
load                        50 ohm     out to board vss
=========================== ========== ==========================================

C1 and C2 were solved numerically at 405 MHz from two conditions. The real
part of the admittance of C1 in series with C2 and 50 ohm gives 12 kohm, and
the imaginary parts of the coil, the lead with pad and die capacitance, and
the match add to zero. The die capacitance for the solution is 40 fF.
Calculated from these values, the coil presents 16.8 kohm and the match
11.9 kohm, the drain sees 7.0 kohm, the match efficiency is 58 %, and the
loaded Q is 12.4.

6. Performance
==============

The figures of the combiner are read by the tx bench (benches/tx.py) at
every corner and range: output power, 45 MHz spur with data 0 and data 1,
supply power, flips, settling and device stress. The table gives the
figures of the sign-off run of commit 69b0a92 (``bash .ci/run`` in a
clean clone), with the drawn core extracted and the other blocks
schematic, at the recorded codes. Supply power is that of the worse code
of the pair, and the stress column names the device that sets it.

======= ===== ========== ========= ======== ======= ============================
Corner  Range Pout       Spur      Supply   Settle  Stress
======= ===== ========== ========= ======== ======= ============================
tt      high  -11.98 dBm -48.8 dBc 0.867 mW 17.9 ns 2.009 V, xcas (vds)
ss_cold high  -12.08 dBm -41.5 dBc 0.697 mW 7.6 ns  1.868 V, xcas (vds)
ff_hot  high  -11.93 dBm -47.4 dBc 1.175 mW 26.7 ns 2.111 V, ring latch pfet (vgs)
tt      low   -15.68 dBm -43.2 dBc 0.766 mW 14.2 ns 1.939 V, ring latch pfet (vgs)
ss_cold low   -15.62 dBm -43.8 dBc 0.613 mW 14.8 ns 1.777 V, ring latch pfet (vgs)
ff_hot  low   -15.90 dBm -45.8 dBc 1.050 mW 23.0 ns 2.110 V, ring latch pfet (vgs)
======= ===== ========== ========= ======== ======= ============================

Every run holds two correct flips at each code and no slip. The cascode
peak of the high range is set at a data toggle
(doc/failures/comb-flip-charge-sharing.rst), and at ff_hot a latch pfet of
ring stage 1 sets the worst device voltage (own row stress).
The model bench's transistor run in the same sign-off run puts the
buffers and logic at 102 uW at tt in the high range (extracted core,
doc/datasheet.rst, section 6).

7. Loads on other blocks
========================

The combiner loads the ring, the bias and the pad as given in the table below.

================================================= ================================
Load                                              Value
================================================= ================================
each ring node                                    one buffer inverter input,
                                                  1.0/0.15 pfet and 0.5/0.15 nfet,
                                                  and the 5 fF route estimate
vbtail gate load                                  16 units, W=2 L=1 each
rf pin                                            xcas drain and the 20 fF wire estimate
================================================= ================================

8. Open items
=============

The output cascode still sees 2.01 V at tt from drain to source at a data
toggle in the high range, from charge sharing between cs and the
unselected leg. At ff_hot the injection lines and the ring overshoot set
the worst device voltage (own row stress, tx bench).

The tail units couple the tail-node swing into vbtail, and the combiner has
no decoupling on that node. The wire loads are estimates until the block
is drawn.
