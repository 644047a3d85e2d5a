.. ------------------------------------------------------------------------
.. layout-node-load.rst
.. Ring node wiring of the first-cut core
.. ------------------------------------------------------------------------

======================================
Ring node wiring of the first-cut core
======================================

1. Failure
==========

The schematic of kalo_stage carried an estimate of 10 fF of wire on each
ring node. The drawn core extracts 39.4 to 43.3 fF on every node
(``signoff extract signoff/kalo_ring.toml kalo_ring``). With 60 uA in each
starving device the ring_core bench reads a free-running period of
32.7 ns at tt on the extracted core against 18.2 ns on the schematic. The
ring's delay is close to proportional to its node load, so the bias must
supply about 1.8 times the current for 45 MHz, which is near the whole
trim span of 1.84 : 1 (doc/bias.rst).

The first floor plan also loaded the fold unevenly. Its two closures ran
along the rows and over the dummy slot, and p4 and n4 carried 55 and
56 fF against 39 to 41 fF on the other nodes. The ring_core bench then read
1.96 degrees of spacing error on the core at tt.

2. Cause
========

Every stage is one column of 79.7 um with its devices in one pfet row and
one nfet row, and the two rails' io tracks run in the routing channel
between them. Each ring node therefore spans one stage pitch of metal3
(out of stage k and into stage k + 1), crossed by the risers of every
device of the stage. Of the 39.5 fF on p2, 11.4 fF is to vss, 7.7 fF to vdd
and 8.4 fF to n2, and the last counts about twice because p2 and n2 swing
in opposition. Most of the coupling between the rails lies inside the
stage (the latch and the risers of the input devices), not between the io
tracks. A closure of the fold adds about 50 um of metal4 across the rows.

3. Fix
======

Before the first spacing figure, the io tracks were set two slots apart,
the riser columns packed to 0.8 um and the starving devices drawn in fewer
and taller fingers, which took the stage pitch from 97.9 to 79.7 um and p2
from 41.1 to 39.5 fF. The later steps are listed below in the order of the
branch history of layout/kalo_ring.tcl, with the core's spacing error at
tt from the ring_core bench.

- The p and n columns of the closures 4 um apart: 1.44 degrees.
- Both closures through the gap between the rows with a short jog in
  metal3: 0.72 degrees.
- No output tail on the two fold nodes, so the closure replaces it, and
  row B offset by 10.75 um so that the two closures share the horizontal
  run: 0.44 degrees, of which the layout's share (row core_spacing) is
  0.25 degrees at tt and 0.37 at ff_hot.

The first floor plan's stage pitch set the length of every node, and the
starving devices set the pitch. The second floor plan moves the starving
devices and limiters into their own rows behind a switching cluster, turns
row B by 180 degrees so that the clusters face each other, and takes the
pitch from 79.7 to 34.72 um. Its node wiring from ``signoff extract
signoff/kalo_ring.toml kalo_ring`` is listed below.

==================================== ============= =============
Nodes                                First (fF)    Second (fF)
==================================== ============= =============
p0 to p3, p5 to p7                   39.4 to 39.6  28.9 to 29.0
n0 to n3, n5 to n7                   40.8 to 41.1  29.4 to 29.5
p4, n4                               41.1, 43.3    29.5, 31.9
p8, n8                               41.9, 42.8    29.6, 30.2
==================================== ============= =============

With 60 uA in each starving device the ring_core bench reads 27.07 ns at
tt on the extracted core (``signoff run signoff/kalo_ring.toml -j 2``),
30.02 ns at ss_cold and 28.16 ns at ff_hot. Row core_spacing reads 0.290,
0.209 and 0.646 degrees.

Open: a node's wiring fell by a quarter while its track length fell by
more than half, because most of what remains lies in the cluster itself
(the devices' contact stripes, the riser columns and the latch) rather
than along the io tracks. The target of about 12 fF on every node needs a
smaller cluster, for example fewer riser columns per device.

With the second floor plan in the whole-IP chain (bias, combiner load and
the extracted core), the free-running ring ran at 35.35 MHz at code 12 and
tt against 44.81 MHz on the schematic with its estimate, at 34.79 against
45.35 MHz at code 27 and ss_cold, and at 31.52 against 38.74 MHz at code 0
and ff_hot (the free-running deck of the ring bench, benches/ring.py, at
those codes only, before the scaling, with trim/curve.toml's conditions).
The starving current was therefore raised by 1.32 at every code, by
narrowing the vbn and vbp diodes in kalo_bias (doc/bias.rst), and the
trim codes were recorded again on the extracted core with ``make trim``
(runs/trim_sweep.md). The ring's supply power rises with it.
