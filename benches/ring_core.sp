kalo_ring core edge spacing testbench
* ------------------------------------------------------------------------
* ring_core.sp
* Free-running core, spacing of its 18 crossings
* ------------------------------------------------------------------------
* benches/ring_core.py runs this deck once on the extracted core and once
* on the schematic, with the corner's header and netlist included.
.param istarve=60u

* ---------------------------------------------------------------- supply and bias
vdd vdd 0 {vdd}
in  vdd vbn {istarve}
ip  vbp 0   {istarve}
xdn vbn vbn 0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ---------------------------------------------------------------- core
* Both injection lines sit at vdd/2, where stage 0's pull-down and pull-up
* are nearly balanced, so stage 0 runs close to the others.
vinj inj 0 {vdd/2}
xdut vdd 0 vbn vbp inj inj p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8 kalo_ring

* differential outputs
bd0 d0 0 v = v(p0) - v(n0)
bd1 d1 0 v = v(p1) - v(n1)
bd2 d2 0 v = v(p2) - v(n2)
bd3 d3 0 v = v(p3) - v(n3)
bd4 d4 0 v = v(p4) - v(n4)
bd5 d5 0 v = v(p5) - v(n5)
bd6 d6 0 v = v(p6) - v(n6)
bd7 d7 0 v = v(p7) - v(n7)
bd8 d8 0 v = v(p8) - v(n8)

.ic v(p0)={vdd} v(n0)=0 v(p1)=0 v(n1)={vdd} v(p2)={vdd} v(n2)=0 v(p3)=0 v(n3)={vdd}
+ v(p4)={vdd} v(n4)=0 v(p5)=0 v(n5)={vdd} v(p6)={vdd} v(n6)=0 v(p7)=0 v(n7)={vdd}
+ v(p8)={vdd} v(n8)=0

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
tran 40p 130n 0 40p
wrdata ring_core.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.endc
.end
