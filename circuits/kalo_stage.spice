* ------------------------------------------------------------------------
* kalo_stage.spice
* Current-starved pseudo-differential ring stage
* ------------------------------------------------------------------------
.subckt kalo_stage vdd vss vbn vbp in_p in_n out_p out_n down_p up_p down_n up_n

* ---------------------------------------------------------------- p rail
xsp1 sp1  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=60  l=2   ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 120 um2 for 0.3 % current match
xwp1 out_p in_p sp1 vdd sky130_fd_pr__pfet_01v8 w=14  l=0.5 ad=4.06  as=4.06  pd=28.58  ps=28.58  $ 7 um2 for 2.2 mV, short to stay unstarved
xwn1 out_p in_p sn1 vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78   ps=9.78   $ 2.3 um2 for 2.2 mV
xsn1 sn1  vbn  vss vss sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 40 um2 for 0.3 % current match

* ---------------------------------------------------------------- n rail
xsp2 sp2  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=60  l=2   ad=17.4  as=17.4  pd=120.58 ps=120.58 $ mirror of xsp1
xwp2 out_n in_n sp2 vdd sky130_fd_pr__pfet_01v8 w=14  l=0.5 ad=4.06  as=4.06  pd=28.58  ps=28.58  $ mirror of xwp1
xwn2 out_n in_n sn2 vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78   ps=9.78   $ mirror of xwn1
xsn2 sn2  vbn  vss vss sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ mirror of xsn1

* ---------------------------------------------------------------- latch
xlp1 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1.5 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, weaker than the starved inverter
xln1 out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weaker than the starved inverter
xlp2 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1.5 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of xlp1
xln2 out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xln1

* ---------------------------------------------------------------- injection
* Each output has a limited pull-down and a limited pull-up. Stage 0 drives
* both switches of an output from one injection line. The other stages hold
* the nfet switches at vss and the pfet switches at vdd, so every node
* carries the same devices.
xdsp out_p down_p dp  vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ short switch, small node load
xdlp dp    vbn    vss vss sky130_fd_pr__nfet_01v8 w=4  l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 0.2 of xsn1
xusp out_p up_p   up  vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ short switch, small node load
xulp up    vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2    ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.2 of xsp1
xdsn out_n down_n dn  vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ mirror of xdsp
xdln dn    vbn    vss vss sky130_fd_pr__nfet_01v8 w=4  l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ mirror of xdlp
xusn out_n up_n   un  vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ mirror of xusp
xuln un    vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2    ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror of xulp
.ends kalo_stage
