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
.ends kalo_tx
