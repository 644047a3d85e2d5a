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
of the first cut. The ring therefore reaches 45 MHz at a lower starving
current, and the trim law and the recorded codes must be fitted again with
this load (section 8).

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

The figures of the buffered combiner are read by the tx bench
(benches/tx.py, schematic) at every corner and range: output power, 45 MHz
spur with data 0 and data 1, supply power, flips, settling and device
stress. The table of earlier lock runs was measured on the unbuffered
stacks and no longer applies.

The figures with the cascode in its isolated well are given in the table
below, one tx bench run for each corner and range at the recorded codes.
The stress column names the device that sets it.

======= ===== ========== ========= ======== ======= =========================
Corner  Range Pout       Spur      Supply   Settle  Stress
======= ===== ========== ========= ======== ======= =========================
tt      high  -11.97 dBm -53.6 dBc 0.808 mW 17.9 ns 2.029 V, xcas (vds)
ss_cold high  -12.09 dBm -43.6 dBc 0.629 mW 9.4 ns  2.117 V, xcas (vds)
ff_hot  high  -11.73 dBm -51.5 dBc 1.183 mW 23.9 ns 2.182 V, xdnp (vgd)
tt      low   -15.85 dBm -44.7 dBc 0.701 mW 16.5 ns 1.951 V, xdnn (vds)
ss_cold low   -16.03 dBm -49.4 dBc 0.542 mW 17.8 ns 1.765 V, ring latch (vgd)
ff_hot  low   -15.58 dBm -47.6 dBc 1.052 mW 17.2 ns 2.182 V, xdnp (vgd)
======= ===== ========== ========= ======== ======= =========================

Every run holds two correct flips at each code and no slip. The cascode
peaks of the high range are set at the first data toggle of the run
(doc/failures/comb-flip-charge-sharing.rst). While locked, xcas sees at
most 1.84 V at ss_cold, 1.78 V at tt and 1.74 V at ff_hot. The ff_hot
figures are set by the injection lines
(doc/failures/tx-inject-line-overshoot.rst). The well adds no load on the
ring nodes, so the recorded codes still apply.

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

The lighter ring load moved the trimmed starving current at tt from about
105 uA to about 61 uA. The output mirrors of kalo_bias were scaled for it,
and the trim law and recorded codes were set again (doc/bias.rst,
runs/trim_sweep.md). The tail unit carries about 10.2 uA at tt.

The buffers draw their supply from vdd on every ring edge. In the
clean-clone run of .ci/run the whole IP drew 0.807 mW at tt in the high
range (tx bench, schematic), under the 0.9 mW row, although the combiner
and coil are expected to exceed their own 220 uW budget.

The output cascode still sees 2.03 V at tt and 2.12 V at ss_cold from drain
to source at a data toggle in the high range, from charge sharing between
cs and the unselected leg. At ff_hot the injection lines and the ring
overshoot set the worst device voltage (own row stress, tx bench).

The tail units couple the tail-node swing into vbtail, and the combiner has
no decoupling on that node. Runs at the crossings of the corner ranges
were not made with the buffered combiner.
