* ------------------------------------------------------------------------
* kalo_combiner.spice
* Current-steering edge combiner with two output segments
* ------------------------------------------------------------------------
.subckt kalo_combiner vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8 data high_range vbtail rf

* ------------------------------------------------------- output cascode
xcas   rf     vdd    cs     vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ low drop at the slow trough

* -------------------------------------------------------- steering pair
xstp   cs     db     leg_p  vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ low drop at the slow trough
xstn   cs     dt     leg_n  vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ same as xstp

* ----------------------------------------------------- p leg AND stacks
* Stack k conducts while pk and pk+1 are both high, for one stage delay
* in each reference cycle. Every ring node drives one upper and one lower
* gate so that the ring load stays even.
xup0   leg_p  p0     mp0    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ drive of two overlapping slow edges
xlp0   mp0    p1     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup1   leg_p  p1     mp1    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp1   mp1    p2     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup2   leg_p  p2     mp2    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp2   mp2    p3     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup3   leg_p  p3     mp3    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp3   mp3    p4     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup4   leg_p  p4     mp4    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp4   mp4    p5     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup5   leg_p  p5     mp5    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp5   mp5    p6     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup6   leg_p  p6     mp6    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp6   mp6    p7     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup7   leg_p  p7     mp7    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp7   mp7    p8     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xup8   leg_p  p8     mp8    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xlp8   mp8    p0     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0

* ----------------------------------------------------- n leg AND stacks
xun0   leg_n  n0     mn0    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln0   mn0    n1     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun1   leg_n  n1     mn1    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln1   mn1    n2     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun2   leg_n  n2     mn2    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln2   mn2    n3     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun3   leg_n  n3     mn3    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln3   mn3    n4     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun4   leg_n  n4     mn4    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln4   mn4    n5     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun5   leg_n  n5     mn5    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln5   mn5    n6     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun6   leg_n  n6     mn6    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln6   mn6    n7     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun7   leg_n  n7     mn7    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln7   mn7    n8     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xun8   leg_n  n8     mn8    vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0
xln8   mn8    n0     tail   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same as xup0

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

* ------------------------------------------------------------ wire load
crf rf vss 20f $ estimate, rf wire to the IP edge
.ends kalo_combiner
