* ------------------------------------------------------------------------
* kalo_combiner.spice
* Buffered current-steering edge combiner with two segments
* ------------------------------------------------------------------------
.subckt kalo_combiner vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8 data high_range vbtail rf

* ------------------------------------------------------- output cascode
* xcas sits in its own p-well over a deep n-well tied to vdd, with the
* well tied to cs. Without body effect cs idles nearer vdd, which lowers
* the drain-source peak at the rf crest. Both well junctions stay reverse
* biased because cs never rises to vdd.
xcas   rf     vdd    cs     cs  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ low drop at the slow trough

* -------------------------------------------------------- steering pair
xstp   cs     db     leg_p  vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ low drop at the slow trough
xstn   cs     dt     leg_n  vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ same as xstp

* --------------------------------------------------------- edge buffers
* The stacks must switch on the differential crossings of the ring, not
* on single-ended levels, because the injected stage's outputs have a
* different shape from the others. Each stage gets a pair of inverters
* tied by a cross-coupled latch, so a_k and b_k flip together when p_k
* and n_k cross. b_k follows p_k and a_k follows n_k.
xap0   a0     p0     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ small ring load and crowbar, fast edge
xan0   a0     p0     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ small ring load and crowbar, fast edge
xbp0   b0     n0     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn0   b0     n0     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap0  a0     b0     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ half of xap0, regenerates without holding
xran0  a0     b0     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ half of xan0 at minimum width, so longer
xrbp0  b0     a0     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn0  b0     a0     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap1   a1     p1     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan1   a1     p1     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp1   b1     n1     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn1   b1     n1     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap1  a1     b1     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran1  a1     b1     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp1  b1     a1     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn1  b1     a1     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap2   a2     p2     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan2   a2     p2     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp2   b2     n2     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn2   b2     n2     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap2  a2     b2     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran2  a2     b2     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp2  b2     a2     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn2  b2     a2     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap3   a3     p3     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan3   a3     p3     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp3   b3     n3     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn3   b3     n3     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap3  a3     b3     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran3  a3     b3     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp3  b3     a3     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn3  b3     a3     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap4   a4     p4     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan4   a4     p4     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp4   b4     n4     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn4   b4     n4     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap4  a4     b4     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran4  a4     b4     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp4  b4     a4     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn4  b4     a4     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap5   a5     p5     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan5   a5     p5     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp5   b5     n5     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn5   b5     n5     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap5  a5     b5     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran5  a5     b5     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp5  b5     a5     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn5  b5     a5     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap6   a6     p6     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan6   a6     p6     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp6   b6     n6     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn6   b6     n6     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap6  a6     b6     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran6  a6     b6     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp6  b6     a6     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn6  b6     a6     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap7   a7     p7     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan7   a7     p7     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp7   b7     n7     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn7   b7     n7     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap7  a7     b7     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran7  a7     b7     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp7  b7     a7     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn7  b7     a7     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

xap8   a8     p8     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xap0
xan8   a8     p8     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xan0
xbp8   b8     n8     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xap0
xbn8   b8     n8     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xan0
xrap8  a8     b8     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same as xrap0
xran8  a8     b8     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as xran0
xrbp8  b8     a8     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of xrap0
xrbn8  b8     a8     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of xran0

* ----------------------------------------------------- p leg AND stacks
* Stack k conducts while b_k and b_k+1 are both high, for one stage delay
* in each reference cycle. Every buffer output drives one upper and one
* lower gate.
xup0   leg_p  b0     mp0    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ full gate drive from the buffers
xlp0   mp0    b1     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup1   leg_p  b1     mp1    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp1   mp1    b2     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup2   leg_p  b2     mp2    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp2   mp2    b3     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup3   leg_p  b3     mp3    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp3   mp3    b4     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup4   leg_p  b4     mp4    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp4   mp4    b5     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup5   leg_p  b5     mp5    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp5   mp5    b6     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup6   leg_p  b6     mp6    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp6   mp6    b7     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup7   leg_p  b7     mp7    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp7   mp7    b8     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xup8   leg_p  b8     mp8    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xlp8   mp8    b0     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0

* ----------------------------------------------------- n leg AND stacks
xun0   leg_n  a0     mn0    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln0   mn0    a1     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun1   leg_n  a1     mn1    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln1   mn1    a2     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun2   leg_n  a2     mn2    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln2   mn2    a3     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun3   leg_n  a3     mn3    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln3   mn3    a4     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun4   leg_n  a4     mn4    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln4   mn4    a5     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun5   leg_n  a5     mn5    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln5   mn5    a6     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun6   leg_n  a6     mn6    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln6   mn6    a7     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun7   leg_n  a7     mn7    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln7   mn7    a8     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xun8   leg_n  a8     mn8    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0
xln8   mn8    a0     tail   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xup0

* ----------------------------------------------------- segment switches
* Both halves carry the same series switch so that the low range is
* exactly half of the high range.
xswa   tail   vdd    ta     vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ always on, matches xswb
xswb   tail   hr     tb     vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ small drop at the half current

* ----------------------------------------------------------- tail units
* One instance per unit so that each unit takes its own mismatch.
xa0    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror of the W=2 L=1 bias diode
xa1    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xa2    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xa3    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xa4    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xa5    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xa6    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xa7    ta     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0

xb0    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb1    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb2    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb3    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb4    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb5    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb6    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0
xb7    tb     vbtail vss    vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xa0

* ----------------------------------------------- data and range buffers
xd1p   db     data   vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ holds xstp gate against kickback
xd1n   db     data   vss    vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ holds xstp gate against kickback
xd2p   dt     db     vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xd1p
xd2n   dt     db     vss    vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ same as xd1n
xh1p   hb     high_range vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ light load on the pin
xh1n   hb     high_range vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ light load on the pin
xh2p   hr     hb     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static switch gate
xh2n   hr     hb     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static switch gate

* ----------------------------------------------------------- wire loads
* Estimates at about 0.1 fF per um of metal2, until the block is drawn.
* The ring nets are the routes from the drawn core's ports to the edge
* buffers, all of one length so that every ring node carries the same.
cwp0   p0     vss    5f   $ core port to buffer, 50 um
cwp1   p1     vss    5f   $ core port to buffer, 50 um
cwp2   p2     vss    5f   $ core port to buffer, 50 um
cwp3   p3     vss    5f   $ core port to buffer, 50 um
cwp4   p4     vss    5f   $ core port to buffer, 50 um
cwp5   p5     vss    5f   $ core port to buffer, 50 um
cwp6   p6     vss    5f   $ core port to buffer, 50 um
cwp7   p7     vss    5f   $ core port to buffer, 50 um
cwp8   p8     vss    5f   $ core port to buffer, 50 um
cwn0   n0     vss    5f   $ core port to buffer, 50 um
cwn1   n1     vss    5f   $ core port to buffer, 50 um
cwn2   n2     vss    5f   $ core port to buffer, 50 um
cwn3   n3     vss    5f   $ core port to buffer, 50 um
cwn4   n4     vss    5f   $ core port to buffer, 50 um
cwn5   n5     vss    5f   $ core port to buffer, 50 um
cwn6   n6     vss    5f   $ core port to buffer, 50 um
cwn7   n7     vss    5f   $ core port to buffer, 50 um
cwn8   n8     vss    5f   $ core port to buffer, 50 um

* buffer outputs to one upper and one lower stack gate
cwa0   a0     vss    2f   $ 20 um
cwa1   a1     vss    2f   $ 20 um
cwa2   a2     vss    2f   $ 20 um
cwa3   a3     vss    2f   $ 20 um
cwa4   a4     vss    2f   $ 20 um
cwa5   a5     vss    2f   $ 20 um
cwa6   a6     vss    2f   $ 20 um
cwa7   a7     vss    2f   $ 20 um
cwa8   a8     vss    2f   $ 20 um
cwb0   b0     vss    2f   $ 20 um
cwb1   b1     vss    2f   $ 20 um
cwb2   b2     vss    2f   $ 20 um
cwb3   b3     vss    2f   $ 20 um
cwb4   b4     vss    2f   $ 20 um
cwb5   b5     vss    2f   $ 20 um
cwb6   b6     vss    2f   $ 20 um
cwb7   b7     vss    2f   $ 20 um
cwb8   b8     vss    2f   $ 20 um

* stack midpoints, a metal1 jumper inside the stack
cwmp0  mp0    vss    0.5f $ 5 um
cwmp1  mp1    vss    0.5f $ 5 um
cwmp2  mp2    vss    0.5f $ 5 um
cwmp3  mp3    vss    0.5f $ 5 um
cwmp4  mp4    vss    0.5f $ 5 um
cwmp5  mp5    vss    0.5f $ 5 um
cwmp6  mp6    vss    0.5f $ 5 um
cwmp7  mp7    vss    0.5f $ 5 um
cwmp8  mp8    vss    0.5f $ 5 um
cwmn0  mn0    vss    0.5f $ 5 um
cwmn1  mn1    vss    0.5f $ 5 um
cwmn2  mn2    vss    0.5f $ 5 um
cwmn3  mn3    vss    0.5f $ 5 um
cwmn4  mn4    vss    0.5f $ 5 um
cwmn5  mn5    vss    0.5f $ 5 um
cwmn6  mn6    vss    0.5f $ 5 um
cwmn7  mn7    vss    0.5f $ 5 um
cwmn8  mn8    vss    0.5f $ 5 um

* legs, tail and output path
cwlp   leg_p  vss    4f   $ nine upper drains and xstp, 40 um
cwln   leg_n  vss    4f   $ nine upper drains and xstn, 40 um
cwtail tail   vss    8f   $ eighteen lower sources and two switches, 80 um
cwta   ta     vss    2f   $ eight tail units, 20 um
cwtb   tb     vss    2f   $ eight tail units, 20 um
cwcs   cs     vss    1f   $ steering drains to the cascode, 10 um
cwdb   db     vss    2f   $ data inverter to xstp, 20 um
cwdt   dt     vss    2f   $ data inverter to xstn, 20 um
crf    rf     vss    20f  $ rf wire to the IP edge
.ends kalo_combiner
