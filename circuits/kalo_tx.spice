* ------------------------------------------------------------------------
* kalo_tx.spice
* kalo-edge transmitter top level
* ------------------------------------------------------------------------
.subckt kalo_tx vdd vss ref data high_range trim4 trim3 trim2 trim1 trim0 rf

xbias   vdd vss trim4 trim3 trim2 trim1 trim0 vbn vbp vbtail kalo_bias
xinject vdd vss ref inj_p inj_n kalo_inject
xring   vdd vss vbn vbp inj_p inj_n
+       p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8 kalo_ring
xcomb   vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8
+       data high_range vbtail rf kalo_combiner

* ---------------------------------------------------------------- supply decoupling
* About 200 pF of gate capacitance. With the two 1 nH package leads it
* resonates near 250 MHz, well below the carrier, and the leads' loss damps it.
xdecap  vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=1200 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short channel for low series resistance
.ends kalo_tx
