* ------------------------------------------------------------------------
* kalo_ring.spice
* Nine-stage injection-locked ring with even loading
* ------------------------------------------------------------------------
.include kalo_stage.spice

.subckt kalo_ring vdd vss vbn vbp inj_p inj_n p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8

* Nine inversions on each rail make each rail an odd ring, so no rail
* crossing is needed. Stage 0 is the injected stage: inj_p pulls p0 down
* while high and up while low, and inj_n does the same to n0.
x0 vdd vss vbn vbp p8 n8 p0 n0 inj_p inj_p inj_n inj_n kalo_stage
x1 vdd vss vbn vbp p0 n0 p1 n1 vss   vdd   vss   vdd   kalo_stage
x2 vdd vss vbn vbp p1 n1 p2 n2 vss   vdd   vss   vdd   kalo_stage
x3 vdd vss vbn vbp p2 n2 p3 n3 vss   vdd   vss   vdd   kalo_stage
x4 vdd vss vbn vbp p3 n3 p4 n4 vss   vdd   vss   vdd   kalo_stage
x5 vdd vss vbn vbp p4 n4 p5 n5 vss   vdd   vss   vdd   kalo_stage
x6 vdd vss vbn vbp p5 n5 p6 n6 vss   vdd   vss   vdd   kalo_stage
x7 vdd vss vbn vbp p6 n6 p7 n7 vss   vdd   vss   vdd   kalo_stage
x8 vdd vss vbn vbp p7 n7 p8 n8 vss   vdd   vss   vdd   kalo_stage
.ends kalo_ring
