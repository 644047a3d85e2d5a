.. ------------------------------------------------------------------------
.. layout.rst
.. Drawn ring core datasheet
.. ------------------------------------------------------------------------

=====================
kalo_ring: the layout
=====================

1. Design
=========

The ring core kalo_ring, with the injection devices of all eighteen nodes,
is drawn by one Magic Tcl script, layout/kalo_ring.tcl. The script places
the kit's generated devices (sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8, drawn by magic::gencell_makecell) for every
device of circuits/kalo_stage.spice, wires them, and writes
build/layout/kalo_ring.mag with its cells kalo_stage, kalo_end and the
device cells. ``make layout`` runs it in about 2 s and ``make build``
depends on it. ``make layout_png`` draws doc/img/layout.png from the GDS
that ``signoff extract`` writes.

.. image:: img/layout.png

Every figure below is from ``signoff run signoff/kalo_ring.toml`` on the
drawn and extracted core (Magic extraction, parasitics "c"), unless it is
marked as schematic.

2. Floor plan
=============

All nine stages are instances of one cell, kalo_stage, 79.7 um wide and
50.2 um high. From bottom to top it holds a substrate tap strip, the nfet
row, a routing channel of metal3 tracks, a well tap strip, the pfet row
and a second well tap strip, so that every pfet lies within the latch-up
distance of a tap. The nwell is tied to vdd and the substrate to vss
inside the cell, and vss is the only net that taps the substrate.

Each device has three riser columns 0.8 um apart (gate, drain, source).
An nfet terminal rises on metal2 into the channel and a pfet terminal falls
on metal4, so the two rows never meet on one layer. Every net of the stage
has its own track. The two io tracks carry a stage's input at the left
and its output at the right, so stage k + 1 abutting stage k joins the
output of one to the input of the next. The rails vdd, vss, vbn and vbp
run through every cell of a row.

The ring is folded into two rows. Row A holds stages 0 to 4 from left to
right. Row B, mirrored, holds stages 8 to 5, so that stage k sits beside
stage 8 - k, and the slot under stage 4 holds dummies only. A cell of
shorted dummies (kalo_end) ends each row. The two closures of the ring
(stage 4 to 5 and stage 8 to 0) drop through the 4 um gap between the rows
on metal4 with a jog in metal3. Their nodes carry no output tail along the
channel, so the closure replaces that tail, and row B sits 10.75 um left of
row A so that the two closures share the horizontal run equally. The core
measures 422.4 by 104.1 um.

3. Matching
===========

The p and n halves of every stage are drawn as common-centroid pairs
where the current matters, and the devices are split as listed below.
LVS merges the parallel parts.

============== ===== ========= ====== ====================================
Devices        Type  W (um)    L (um) Drawn as
============== ===== ========= ====== ====================================
xsp1, xsp2     pfet  60        2      two parts of 2 x 15 um each, ABBA
xwp1, xwp2     pfet  14        0.5    2 x 7 um
xlp1, xlp2     pfet  1         1.5    one finger
xusp, xusn     pfet  2         0.15   one finger
xulp, xuln     pfet  12        2      two parts of 6 um each, ABBA
xsn1, xsn2     nfet  20        2      two parts of 10 um each, ABBA
xwn1, xwn2     nfet  4.6       0.5    one finger
xln1, xln2     nfet  0.42      1.5    one finger
xdsp, xdsn     nfet  1         0.15   one finger
xdlp, xdln     nfet  4         2      two parts of 2 um each, ABBA
dummies        both  7, 4.6    0.5    one pfet and one nfet in each kalo_end, every terminal on vdd or vss
============== ===== ========= ====== ====================================

The eighteen injection groups are the same cells with the same wiring.
The top cell ties their gate tracks in the stages' own strap columns:
in stage 0 both switch gates of p0 to inj_p and both of n0 to inj_n, in
stages 1 to 8 the nfet switches to vss and the pfet switches to vdd. The
two io tracks lie two slots apart and away from their neighbours, because
p and n swing in opposition and their coupling counts twice.

4. Verification
===============

The checks of signoff/kalo_ring.toml gave the results below.

================= ================================================================
Check             Result
================= ================================================================
drc               no violation (KLayout deck and Magic's full rules)
lvs               180 devices and 24 ports match, the 8 dummies dropped
pex               3,732 fF of wiring (kalo_ring.wiring_fF)
area              44,028 um2 (kalo_ring.area_um2)
fault             tests/faults/ring_layout_open.patch (stage 0's inj_n strap
                  removed) is caught by lvs
================= ================================================================

The wiring per ring node, summed over every capacitor of the extracted
netlist on that node, is given below.

==================================== =============
Nodes                                Wiring (fF)
==================================== =============
p0 to p3, p5 to p7                   39.4 to 39.6
n0 to n3, n5 to n7                   40.8 to 41.1
p4, n4 (closure from stage 4)        41.1, 43.3
p8, n8 (closure from stage 8)        41.9, 42.8
==================================== =============

About 8.5 fF of each node is coupling to the other rail of its stage and
about 12 fF is to vss. The schematic carried an estimate of 10 fF
(doc/failures/layout-node-load.rst).

5. Core spacing
===============

The ring_core bench (benches/ring_core.py with the deck
benches/ring_core.sp) runs the free-running core from an alternating .ic
for 130 ns. A 60 uA current into a diode-connected 20/2 nfet sets vbn and
60 uA out of a diode-connected 60/2 pfet sets vbp, which is the starving
current at trim code 16. Both injection lines sit at vdd/2. The bench
reads the 18 differential crossings over the periods after the first
15 ns and takes each crossing's mean error from equal spacing. It repeats
the run on the schematic with the core's mean node load (49.1 fF, the rail
pair's coupling counted twice) added on every node. This takes out the
bench's stage 0, whose switches sit half on, and row core_spacing judges
the largest difference of any crossing between the two runs. Each corner
takes about 45 CPU seconds.

The figures of the bench at each corner are listed below.

============================================ ======= ======== ========
Figure                                       tt      ss_cold  ff_hot
============================================ ======= ======== ========
period, core (ns)                            32.65   35.34    34.51
period, evenly loaded schematic (ns)         33.64   35.45    36.62
spacing error, core (deg)                    0.44    0.42     0.57
spacing error, evenly loaded schematic (deg) 0.57    0.36     0.37
core_spacing, layout's share (deg)           0.245   0.246    0.371
============================================ ======= ======== ========

The row's limit is 0.25 degrees. It is met at tt and ss_cold and missed at
ff_hot, where stages 0 and 8 come out up to 0.3 degrees late and stage 7
early. The row is listed in signoff/pending.

6. Open items
=============

- The ring nodes carry about four times the wiring that the schematic
  assumed, so the free-running period at code 16 is 32.7 ns on the core
  against 18.2 ns on the schematic at tt. The trim codes must be recorded
  again on the extracted core, and the stage pitch should shrink
  (doc/failures/layout-node-load.rst).
- core_spacing is missed at ff_hot by 0.12 degrees.
- Antennas and density are not checked for this cell.
