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
405 MHz current into the off-chip tank. It contains two legs of nine AND
stacks, a steering pair on the data bit, a cascode to the rf pin, and a tail
of sixteen unit current sources split into two identical segments.

Each stack is two series nfets. In the p leg, stack k has its upper gate on
p\ *k* and its lower gate on p\ *k+1* (stack 8 closes on p0), so every ring
node drives exactly one upper and one lower gate. Because adjacent ring
outputs are complementary except for one stage delay after each edge, stack k
conducts for one stage delay (20 degrees of the 45 MHz reference) in every
reference cycle. The nine stacks of a leg conduct one after the other with
gaps of the same length, which gives a 405 MHz current at 50 % duty. The
n leg repeats this on n0 to n8, whose pulses fall half a carrier period later.

The steering pair connects one leg to the cascode source (node cs). Data 0
selects the p leg and data 1 the n leg, so a data toggle flips the carrier by
180 degrees without touching the ring. The complement of data is made by two
inverters inside the block. The unselected leg is isolated by its steering
device, so it carries no current to rf.

The lower stack devices share one tail node. Two identical series switches
connect it to the two segments of eight tail units. One switch gate is tied
to vdd and the other is driven by high_range through two inverters, so the
low range has exactly half of the tail current of the high range. Every tail
unit is a separate W=2 L=1 instance and mirrors the W=2 L=1 diode on vbtail
in kalo_bias, which carries one eighth of the trimmed starving current.

The cascode gate is tied to vdd. It keeps the swing above vdd away from the
steering devices and the stacks.

2. Ports
========

The ports are listed below in subcircuit order.

============== ========= ==================================================
Port           Direction Description
============== ========= ==================================================
vdd, vss       supply    1.62 to 1.98 V
p0 to p8       input     ring p rail, one upper and one lower gate each
n0 to n8       input     ring n rail, one upper and one lower gate each
data           input     BPSK bit, CMOS level, 0 selects the p leg
high_range     input     1 enables the second tail segment
vbtail         input     gate bias of the tail units, from kalo_bias
rf             output    open drain of the cascode, to pad, coil and match
============== ========= ==================================================

3. Devices
==========

All devices are sky130_fd_pr__nfet_01v8 except the pfets of the buffers,
which are sky130_fd_pr__pfet_01v8. Inverter widths are given as pfet/nfet.
Junction areas follow 0.29 W for ad and as and 2 W + 0.58 for pd and ps. The
sizes are given in the table below.

============================ ===== ====== ====== ==========================================
Devices                      Count W (um) L (um) Reason
============================ ===== ====== ====== ==========================================
xcas (cascode)               1     12     0.15   low drop at the slow trough, short so that
                                                 cs rises furthest at the rf peak
xstp, xstn (steering)        2     12     0.15   low drop at the slow trough
xup, xlp, xun, xln (stacks)  36    20     0.15   current within the overlap of two slow
                                                 edges at ss_cold
xswa, xswb (segment switch)  2     6      0.15   small drop at half of the tail current
xa, xb (tail units)          16    2      1      mirror of the bias diode
xd1, xd2 (data inverters)    4     4/1.68 0.15   hold the steering gates against kickback
xh1, xh2 (range inverters)   4     1/0.42 0.15   static switch gate
============================ ===== ====== ====== ==========================================

The rf node carries a 20 fF wire load estimate for the route to the IP edge.

4. Sizing
=========

The ring edges are slow. At every corner a ring output takes about 2 ns to
swing, which is longer than the 1.235 ns stage delay. A stack only carries
the tail current while both of its gates are well above the tail node plus a
threshold, so narrow stacks shorten the conduction window and keep the tail
units in triode. The stack width was raised from 8 um until the slow corner
reached its power with margin. A wider stack also loads the ring, so the
trimmed starving current rises and the tail current with it. Section 7 gives
the resulting ring current. In a DC run at ss_cold (schematic) with both gates
of one stack at 1.35 V, 15.4 uA for each tail unit and rf at 0.5 V, the path
from rf to vss carries 229 uA, which is 99 % of the 231 uA that it carries
with rf at vdd.

The output swing is limited by the cascode. At the rf peak the selected leg
is idle and cs stops about one threshold below vdd (0.69 V at tt and
0.77 V at ss_cold in the lock runs of section 6, schematic), so the cascode
sees a drain-source voltage of the peak swing plus that threshold. The peak
swing above vdd must therefore stay below about 1.21 V at ss_cold and
1.29 V at tt to meet the 1.98 V device stress rule (kalo-edge architecture,
section 5). Because the
stacks are stronger at tt, the swing there is larger than at ss_cold although
the tail current is lower. In lock runs (schematic) with 16 um stacks,
twenty-four units gave 2.11 V at tt, and eighteen units gave 1.97 V at tt
with -13.6 dBm at ss_cold. Wider stacks raise ss_cold more than tt, and
20 um stacks with sixteen units give 1.96 V at tt and -13.3 dBm at ss_cold.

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
the match add to zero. The die capacitance for the solution is 40 fF. The
small-signal capacitance of the rf pin at vdd is 27 to 34 fF (section 7), but
in operation the cascode is in triode near the trough and adds part of cs, so
the large-signal value is higher. It was found from the phase of the rf pin
impedance in two lock runs at tt with the match tuned for 31 and 40 fF. The
40 fF solution gave 0.2 dB more output power. Calculated from these values,
the coil presents 16.8 kohm and the match 11.9 kohm, the drain sees
7.0 kohm, the match efficiency is 58 %, and the loaded Q is 12.4.

6. Performance
==============

Every figure in this section comes from a schematic transient run (lock run)
of kalo_inject, kalo_ring and kalo_combiner with the board model. kalo_bias
was not used. The ring is biased by an ideal starving current into
diode-connected copies of its starving devices, and vbtail comes from one
eighth of that current into a W=2 L=1 diode. The starving current at each
corner is the one at which the free-running ring with this combiner load runs
at 45 MHz (free run, injection gates tied off), which stands in for the trim.
The reference is 45 MHz through 1 kohm with 1 ns edges, data toggles at
1.1 us through 1 kohm with 1 ns edges, and the run stops at 1.3 us. Output
power is the 405 MHz fundamental of v(out) over the nine reference cycles
that end at 1.095 us. Supply current is the mean current from board vdd
(combiner and coil) over the same cycles. Settling runs from the data pin
crossing vdd/2 to the end of the first one-reference-cycle window whose phase
is within 10 degrees of the final phase, which overstates it by up to one
window. Stress is the largest of abs(Vgs), abs(Vgd), abs(Vds) and abs(Vgb)
over the combiner's devices after 0.3 us.

The results are given in the table below.

========================================= ======== ======== ========
Figure (lock run, schematic)              tt       ss_cold  ff_hot
========================================= ======== ======== ========
starving current at 45 MHz (uA)           103.7    123.0    103.6
tail unit current (uA)                    13.0     15.4     13.0
output power, high range (dBm)            -12.5    -13.3    -12.2
output power, low range (dBm)             -17.4    -16.5    -17.2
supply current, high range (uA)           172      138      191
supply power, high range (uW)             310      224      378
supply current, low range (uA)            96       95       99
rf fundamental, high range (V)            1.16     1.06     1.20
rf minimum, high range (V)                0.55     0.46     0.70
flip after a toggle (degrees)             176      180      177
settling after a toggle, high range (ns)  24       27       23
settling after a toggle, low range (ns)   32       29       31
worst stress, high range (V)              1.96     1.91     2.07
worst stress, low range (V)               1.90     1.73     2.09
========================================= ======== ======== ========

The worst stress at tt and ss_cold in the high range is the drain-source
voltage of xcas. At ff_hot it is the gate-body voltage of the stack devices,
whose ring nodes overshoot vdd (section 8).

7. Loads on other blocks
========================

The combiner loads the ring, the bias and the pad as given in the table below.

================================================= ============== =========================
Figure                                            Value          Run (schematic)
================================================= ============== =========================
load per ring node, equivalent capacitance        45 fF          free run, tt
ring and injection supply current at 45 MHz, tt   231 uA         lock run, tt
ring and injection supply current, ss_cold        193 uA         lock run, ss_cold
ring and injection supply current, ff_hot         283 uA         lock run, ff_hot
rf pin capacitance at vdd, stacks off             27 fF          ac at 405 MHz, tt
rf pin capacitance at vdd, one stack on           34 fF          ac at 405 MHz, tt
vbtail gate load                                  16 units       W=2 L=1 each
================================================= ============== =========================

The equivalent capacitance is the plain capacitor per ring node at which the
free-running ring, at 103.7 uA, runs at the same frequency as with the
combiner. Plain capacitors of 40 fF and 55 fF gave 46.7 and 41.0 MHz. The
rf pin capacitance includes the 20 fF wire estimate and is well under the
0.1 pF allowed.

8. Open items
=============

At ff_hot the ring nodes rise up to about 80 mV above vdd during their edges,
so the stack gates see up to 2.07 V to the body, above the 1.98 V limit. The
same overshoot was seen with plain 30 fF loads on the ring (2.057 V at
ff_hot), so it comes from the ring stage itself and also stresses the
ring's own gates. It must be removed in kalo_ring or the rule must be read
with it in mind.

In the lock runs only the combiner sits on the die supply, so die vdd rings
in its 1 nH lead. At the data toggle at ff_hot in the low range this lifts
the steering gate to 2.09 V for one time step. A high-range lock run at
ff_hot with the ring and kalo_inject on the die supply as well gave 2.04 V on
that gate, below the 2.07 V of the stack gates, and die vss still moved from
-37 to +17 mV. The whole-IP testbench is the real check.

The supply power of the combiner and coil at tt is 310 uW, above the 220 uW
of the power budget (kalo-edge architecture, section 5), and the ring needs
about 104 uA of starving current at tt with this load instead of 85 uA. The
IP total at tt is estimated at 60 uW for the bias, 416 uW for the ring and
injection, and 310 uW here, or 0.79 mW against the specification's 0.9 mW
limit.

The tail units couple the tail-node swing into vbtail. With the stand-in
bias of the lock runs, vbtail ripples by 40 to 70 mV peak to peak at
405 MHz in the high range. kalo_bias drives vbtail from a W=1 L=1 diode at the
same current density, whose impedance is twice that of the stand-in, so the
ripple is expected to stay or grow. The combiner has no decoupling on that
node, and no run has used kalo_bias with the combiner yet.

Output power depends on the trim. A ring 10 % off 45 MHz cost up to 4 dB at
tt, because the injected stage absorbs the detuning and its pulse shrinks.

Mismatch runs, runs at the crossings of the corner ranges and runs at a
second trim code were not made. The low range gives 3 to 5 dB less power
than the high range, not 6 dB, because the high range is compressed by the
swing and stack limits while the low range is set by the tail.
