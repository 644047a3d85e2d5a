* ------------------------------------------------------------------------
* kalo_inject.spice
* Reference squarer and matched injection drivers
* ------------------------------------------------------------------------
.subckt kalo_inject vdd vss ref inj_p inj_n

* ---------------------------------------------------------------- squarer
xq1p r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ threshold at vdd/2, equal edge delays
xq1n r1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the 1 kohm source
xq2p r2 r1  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ sharpens the edge
xq2n r2 r1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ sharpens the edge

* ---------------------------------------------------------------- phase splitter
* The single inversion goes through an always-on transmission gate so that
* both branches have two stages of delay.
xtgn r2  vdd a1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ matches one inverter delay
xtgp r2  vss a1  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches one inverter delay
xa2p ua  a1  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as xb2p
xa2n ua  a1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ same as xb2n
xb1p b1  r2  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as xa2p
xb1n b1  r2  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ same as xa2n
xb2p ub  b1  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as xa2p
xb2n ub  b1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ same as xa2n

* ---------------------------------------------------------------- edge aligner
xkp1 ua ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls ua and ub into step
xkn1 ua ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls ua and ub into step
xkp2 ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xkp1
xkn2 ub ua vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xkn1

* ---------------------------------------------------------------- drivers
xdpp inj_p ua vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ one nfet and one pfet switch gate
xdpn inj_p ua vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ one nfet and one pfet switch gate
xdnp inj_n ub vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ mirror of xdpp
xdnn inj_n ub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.52 ps=2.52 $ mirror of xdpn
.ends kalo_inject
