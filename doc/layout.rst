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

All nine stages are instances of one cell, kalo_stage, 34.72 um wide and
85.35 um high. The switching devices of a stage form a cluster along one
edge of the cell, and the starving devices and limiters lie in rows behind
it. From the clustered edge inward the cell holds the rows listed below.

====================== ==================================================
Rows                   Contents
====================== ==================================================
substrate tap strip    vss
nfet switches          xwn1, xwn2, latch nfets, xdsp, xdsn
main channel           io tracks, switch gate tracks, vss, sn1, sn2, dp, dn
well tap strip         vdd
pfet switches          xwp1, xwp2, latch pfets, xusp, xusn
upper channel          sp1, sp2, up, un, vdd, vbp
well tap strip         vdd
starving pfets         xsp1, xsp2
well tap strip         vdd
pfet limiters          xulp, xuln
substrate tap strip    vss
top channel            vss, vbn and the nfet sources
starving nfets         xsn1, xsn2
nfet limiters          xdlp, xdln
substrate tap strip    vss
====================== ==================================================

The ring nodes live only in the clusters and in the main channel. The io
tracks are the two tracks nearest the edge, two slots apart. A terminal
reaches its track on metal2 when the track lies above it and on metal4
when it lies below, so the switching rows use both layers and the starving
rows only metal4. Each limiter row is offset from its starving row, so
that its metal4 passes between the risers of that row. The nfet sources
sn1, sn2, dp and dn, and vss, cross the pfet rows on five metal4 lanes at
the right of the cell to the top channel. The nwell is tied to vdd and the
substrate to vss inside the cell, with a tap strip on both sides of each
pfet row so that every pfet lies within the latch-up distance of a tap.

The ring is folded into two rows. Row A holds stages 0 to 4 from left to
right. Row B, turned by 180 degrees, holds stages 8 to 5, so that stage k
sits beside stage 8 - k and the clusters of both rows face each other
across a 1 um gap. A cell of shorted dummies (kalo_end) ends each row, and
the slot under stage 4 holds dummies only. The two closures of the ring
(stage 4 to 5 and stage 8 to 0) run on metal4 from a riser column of the
pfet switches across the gap, with a jog in metal3, and row B sits
5.19 um left of row A so that the p closures share the horizontal run
equally. The core measures 192.0 by 171.7 um.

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
stages 1 to 8 the nfet switches to vss and the pfet switches to vdd.

4. Verification
===============

The checks of ``signoff run signoff/kalo_ring.toml -j 2`` gave the results
below. The run takes about 1.6 minutes on two cores.

================= ================================================================
Check             Result
================= ================================================================
drc               no violation (KLayout deck and Magic's full rules)
lvs               180 devices and 24 ports match, the 8 dummies dropped
pex               3,937 fF of wiring (kalo_ring.wiring_fF)
area              32,990 um2 (kalo_ring.area_um2)
fault             tests/faults/ring_layout_open.patch (stage 0's inj_n strap
                  removed) is caught by lvs
================= ================================================================

The wiring per ring node, summed over every capacitor of the netlist that
``signoff extract signoff/kalo_ring.toml kalo_ring`` writes, is given below.

==================================== =============
Nodes                                Wiring (fF)
==================================== =============
p0 to p3, p5 to p7                   28.9 to 29.0
n0 to n3, n5 to n7                   29.4 to 29.5
p4, n4 (closure from stage 4)        29.5, 31.9
p8, n8 (closure from stage 8)        29.6, 30.2
==================================== =============

Of the 28.9 fF on p2, 7.7 fF is to vss, 5.8 fF to n2 and 4.5 fF to vdd,
and 2.3 fF each to p1 and p3. Most of it lies in the clusters, in the
devices' own contact stripes and the riser columns, not along the io
tracks. The n closure from stage 4 carries a longer jog than the one from
stage 8, because the mirrored row B cannot centre both rails' closures
at once. The schematic carried an estimate of 10 fF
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
the run on the schematic with the core's mean node load (35.3 fF, the rail
pair's coupling counted twice) added on every node. This takes out the
bench's stage 0, whose switches sit half on, and row core_spacing judges
the largest difference of any crossing between the two runs. Each corner
takes about 40 CPU seconds.

The figures of the bench at each corner are listed below.

============================================ ======= ======== ========
Figure                                       tt      ss_cold  ff_hot
============================================ ======= ======== ========
period, core (ns)                            27.07   30.02    28.16
period, evenly loaded schematic (ns)         29.10   30.87    31.68
spacing error, core (deg)                    0.38    0.37     0.92
spacing error, evenly loaded schematic (deg) 0.54    0.38     0.41
core_spacing, layout's share (deg)           0.290   0.209    0.646
============================================ ======= ======== ========

The row's limit is 0.25 degrees. It is met at ss_cold and missed at tt
and ff_hot. At ff_hot stages 0 to 2 come out up to 0.65 degrees late and
stages 6 to 8 up to 0.57 degrees early, so most of the error is a longer
delay of stage 0 than in the reference, while the core runs 11 % faster
than the evenly loaded schematic. The row is listed in signoff/pending.

6. Open items
=============

- The ring nodes carry about three times the wiring that the schematic
  assumed, so the free-running period at code 16 is 27.1 ns on the core
  against 18.2 ns on the schematic at tt. The trim codes must be recorded
  again on the extracted core (doc/failures/layout-node-load.rst).
- core_spacing is missed at tt by 0.04 degrees and at ff_hot by
  0.40 degrees.
- Antennas and density are not checked for this cell.
