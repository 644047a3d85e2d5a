* ------------------------------------------------------------------------
* kalo_bias.spice
* Constant-gm bias with trimmed starving current
* ------------------------------------------------------------------------
.subckt kalo_bias vdd vss trim4 trim3 trim2 trim1 trim0 vbn vbp vbtail

* ------------------------------------------------------------- ptat core
xm1      ng      ng     vss     vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ 100 um2 against offset
xm2a     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 1 of 8 for K = 8
xm2b     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 2 of 8 for K = 8
xm2c     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 3 of 8 for K = 8
xm2d     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 4 of 8 for K = 8
xm2e     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 5 of 8 for K = 8
xm2f     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 6 of 8 for K = 8
xm2g     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 7 of 8 for K = 8
xm2h     pg      ng     rs      vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ unit 8 of 8 for K = 8
xr1      rs      r1     vss          sky130_fd_pr__res_high_po w=2 l=57.4 $ 1.8 uA core current at tt
xr2      r1      r2     vss          sky130_fd_pr__res_high_po w=2 l=57.4 $ 1.8 uA core current at tt
xr3      r2      r3     vss          sky130_fd_pr__res_high_po w=2 l=57.4 $ 1.8 uA core current at tt
xr4      r3      vss    vss          sky130_fd_pr__res_high_po w=2 l=57.4 $ 1.8 uA core current at tt
xm3      pg      pg     vdd     vdd  sky130_fd_pr__pfet_01v8 w=54    l=18   ad=15.66  as=15.66  pd=108.58  ps=108.58  $ long, strong inversion for match
xm4      ng      pg     vdd     vdd  sky130_fd_pr__pfet_01v8 w=54    l=18   ad=15.66  as=15.66  pd=108.58  ps=108.58  $ same as xm3

* -------------------------------------------------------------- start-up
* The kick node stays high until xs2 sees current in the core.
xs1a     kick    vss    su1     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42    ps=1.42    $ weak pull-up
xs1b     su1     vss    su2     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42    ps=1.42    $ weak pull-up
xs1c     su2     vss    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42    ps=1.42    $ weak pull-up
xs2      kick    ng     vss     vss  sky130_fd_pr__nfet_01v8 w=40    l=2.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ copy of xm1, beats the pull-up
xs3      pg      kick   vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58    $ pulls the mirror on

* --------------------------------------------------------- falling share
* xc takes the diode voltage of xmd over its resistance, which falls with
* temperature. xm10 and xme add it to a third of the core current.
xm9      cd      pg     vdd     vdd  sky130_fd_pr__pfet_01v8 w=54    l=18   ad=15.66  as=15.66  pd=108.58  ps=108.58  $ same as xm3
xmd      cd      cd     vss     vss  sky130_fd_pr__nfet_01v8 w=160   l=4    ad=46.4   as=46.4   pd=320.58  ps=320.58  $ weak inversion for a falling vgs
xc1      cd      c1     vss          sky130_fd_pr__res_high_po w=1 l=200.8 $ flat current over temperature
xc2      c1      c2     vss          sky130_fd_pr__res_high_po w=1 l=200.8 $ flat current over temperature
xc3      c2      c3     vss          sky130_fd_pr__res_high_po w=1 l=200.8 $ flat current over temperature
xc4      c3      c4     vss          sky130_fd_pr__res_high_po w=1 l=200.8 $ flat current over temperature
xc5      c4      c5     vss          sky130_fd_pr__res_high_po w=1 l=200.8 $ flat current over temperature
xc6      c5      vss    vss          sky130_fd_pr__res_high_po w=1 l=200.8 $ flat current over temperature
xm10     ns      pg     vdd     vdd  sky130_fd_pr__pfet_01v8 w=72    l=18   ad=20.88  as=20.88  pd=144.58  ps=144.58  $ four thirds of xm3
xme      ns      cd     vss     vss  sky130_fd_pr__nfet_01v8 w=160   l=4    ad=46.4   as=46.4   pd=320.58  ps=320.58  $ same as xmd

* --------------------------------------------------------- dac reference
xns      ns      ns     vss     vss  sky130_fd_pr__nfet_01v8 w=24    l=20   ad=6.96   as=6.96   pd=54.96   ps=54.96   nf=12 $ strong inversion for match
xnc      ps      ns     vss     vss  sky130_fd_pr__nfet_01v8 w=96    l=20   ad=27.84  as=27.84  pd=219.84  ps=219.84  nf=48 $ four times xns
xps      ps      ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=96    l=8    ad=27.84  as=27.84  pd=219.84  ps=219.84  nf=48 $ unit fingers, 48 for match

* ---------------------------------------------------------- trim decoder
* pin inverters and their complements
xi4p     t4b     trim4  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xi4n     t4b     trim4  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xj4p     t4      t4b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xj4n     t4      t4b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xi3p     t3b     trim3  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xi3n     t3b     trim3  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xj3p     t3      t3b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xj3n     t3      t3b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xi2p     t2b     trim2  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xi2n     t2b     trim2  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xj2p     t2      t2b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xj2n     t2      t2b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xi1p     t1b     trim1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xi1n     t1b     trim1  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xj1p     t1      t1b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xj1n     t1      t1b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xi0p     t0b     trim0  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xi0n     t0b     trim0  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xj0p     t0      t0b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xj0n     t0      t0b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
* segment 0 (seg0 high), segment 3 (seg3b low), middle segments (midn low)
xd1pa    seg0x   t4     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ series pair
xd1pb    seg0    t3     seg0x   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ series pair
xd1na    seg0    t4     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xd1nb    seg0    t3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xd2p     nseg0   seg0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd2n     nseg0   seg0   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xd3pa    seg3b   t4     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd3pb    seg3b   t3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd3na    seg3b   t4     seg3bx  vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd3nb    seg3bx  t3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd4p     seg3    seg3b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd4n     seg3    seg3b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size
xd5pa    mida    t4     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd5pb    mida    t3b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd5na    mida    t4     midax   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd5nb    midax   t3b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd6pa    midb    t4b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd6pb    midb    t3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd6na    midb    t4b    midbx   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd6nb    midbx   t3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd7pa    mid     mida   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd7pb    mid     midb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd7na    mid     mida   midx    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd7nb    midx    midb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26    ps=2.26    $ series pair
xd8p     midn    mid    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum size
xd8n     midn    mid    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum size

* ------------------------------------------------- dac a, starving nfets
* Every branch conducts at all times and is steered either to the output
* or to vss, so that no device on ps changes state when the code changes.
* A switched-off branch would dump its gate charge on ps, which settles
* in microseconds. Four fingers in series carry a quarter of one finger.
xad0     vbn     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=60    l=8    ad=17.4   as=17.4   pd=137.4   ps=137.4   nf=30 $ base of every code
xad1     ad1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16    l=8    ad=4.64   as=4.64   pd=36.64   ps=36.64   nf=8 $ segments 1 to 3
xad2     ad2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segments 2 and 3
xad3     ad3     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=8    ad=1.74   as=1.74   pd=13.74   ps=13.74   nf=3 $ segment 3
xaw1o    vbn     seg0   ad1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xaw1x    vss     nseg0  ad1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaw2o    vbn     t4b    ad2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xaw2x    vss     t4     ad2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaw3o    vbn     seg3b  ad3     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xaw3x    vss     seg3   ad3     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaul0    al0     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 0 step
xabl0o   al      t0b    al0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabl0x   vss     t0     al0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaul1    al1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segment 0 step
xabl1o   al      t1b    al1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabl1x   vss     t1     al1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaul2    al2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32   as=2.32   pd=18.32   ps=18.32   nf=4 $ segment 0 step
xabl2o   al      t2b    al2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabl2x   vss     t2     al2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaglo    vbn     nseg0  al      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xaglx    vss     seg0   al      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaqm00a  am0     ps     aqm00a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm00b  aqm00a  ps     aqm00b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm00c  aqm00b  ps     aqm00c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm00d  aqm00c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xabm0o   am      t0b    am0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabm0x   vss     t0     am0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaqm10a  am1     ps     aqm10a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm10b  aqm10a  ps     aqm10b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm10c  aqm10b  ps     aqm10c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm10d  aqm10c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm11a  am1     ps     aqm11a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm11b  aqm11a  ps     aqm11b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm11c  aqm11b  ps     aqm11c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xaqm11d  aqm11c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xabm1o   am      t1b    am1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabm1x   vss     t1     am1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xaum2    am2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xabm2o   am      t2b    am2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabm2x   vss     t2     am2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xagmo    vbn     midn   am      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xagmx    vss     mid    am      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xauh0    ah0     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh00a  ah0     ps     aqh00a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh00b  aqh00a  ps     aqh00b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh00c  aqh00b  ps     aqh00c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh00d  aqh00c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xabh0o   ah      t0b    ah0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabh0x   vss     t0     ah0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xauh1    ah1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segment 3 step
xaqh10a  ah1     ps     aqh10a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh10b  aqh10a  ps     aqh10b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh10c  aqh10b  ps     aqh10c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh10d  aqh10c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh11a  ah1     ps     aqh11a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh11b  aqh11a  ps     aqh11b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh11c  aqh11b  ps     aqh11c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh11d  aqh11c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xabh1o   ah      t1b    ah1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabh1x   vss     t1     ah1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xauh2    ah2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10    l=8    ad=2.9    as=2.9    pd=22.9    ps=22.9    nf=5 $ segment 3 step
xaqh20a  ah2     ps     aqh20a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh20b  aqh20a  ps     aqh20b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh20c  aqh20b  ps     aqh20c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xaqh20d  aqh20c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xabh2o   ah      t2b    ah2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xabh2x   vss     t2     ah2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xagho    vbn     seg3b  ah      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xaghx    vss     seg3   ah      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss

* ------------------------------------------------- dac b, starving pfets
xbd0     nw      ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=60    l=8    ad=17.4   as=17.4   pd=137.4   ps=137.4   nf=30 $ base of every code
xbd1     bd1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16    l=8    ad=4.64   as=4.64   pd=36.64   ps=36.64   nf=8 $ segments 1 to 3
xbd2     bd2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segments 2 and 3
xbd3     bd3     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=8    ad=1.74   as=1.74   pd=13.74   ps=13.74   nf=3 $ segment 3
xbw1o    nw      seg0   bd1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbw1x    vss     nseg0  bd1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbw2o    nw      t4b    bd2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbw2x    vss     t4     bd2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbw3o    nw      seg3b  bd3     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbw3x    vss     seg3   bd3     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbul0    bl0     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 0 step
xbbl0o   bl      t0b    bl0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbl0x   vss     t0     bl0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbul1    bl1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segment 0 step
xbbl1o   bl      t1b    bl1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbl1x   vss     t1     bl1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbul2    bl2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32   as=2.32   pd=18.32   ps=18.32   nf=4 $ segment 0 step
xbbl2o   bl      t2b    bl2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbl2x   vss     t2     bl2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbglo    nw      nseg0  bl      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbglx    vss     seg0   bl      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbqm00a  bm0     ps     bqm00a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm00b  bqm00a  ps     bqm00b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm00c  bqm00b  ps     bqm00c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm00d  bqm00c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbbm0o   bm      t0b    bm0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbm0x   vss     t0     bm0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbqm10a  bm1     ps     bqm10a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm10b  bqm10a  ps     bqm10b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm10c  bqm10b  ps     bqm10c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm10d  bqm10c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm11a  bm1     ps     bqm11a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm11b  bqm11a  ps     bqm11b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm11c  bqm11b  ps     bqm11c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbqm11d  bqm11c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbbm1o   bm      t1b    bm1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbm1x   vss     t1     bm1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbum2    bm2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xbbm2o   bm      t2b    bm2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbm2x   vss     t2     bm2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbgmo    nw      midn   bm      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbgmx    vss     mid    bm      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbuh0    bh0     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh00a  bh0     ps     bqh00a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh00b  bqh00a  ps     bqh00b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh00c  bqh00b  ps     bqh00c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh00d  bqh00c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbbh0o   bh      t0b    bh0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbh0x   vss     t0     bh0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbuh1    bh1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segment 3 step
xbqh10a  bh1     ps     bqh10a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh10b  bqh10a  ps     bqh10b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh10c  bqh10b  ps     bqh10c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh10d  bqh10c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh11a  bh1     ps     bqh11a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh11b  bqh11a  ps     bqh11b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh11c  bqh11b  ps     bqh11c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh11d  bqh11c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbbh1o   bh      t1b    bh1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbh1x   vss     t1     bh1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbuh2    bh2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10    l=8    ad=2.9    as=2.9    pd=22.9    ps=22.9    nf=5 $ segment 3 step
xbqh20a  bh2     ps     bqh20a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh20b  bqh20a  ps     bqh20b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh20c  bqh20b  ps     bqh20c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbqh20d  bqh20c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xbbh2o   bh      t2b    bh2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbbh2x   vss     t2     bh2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xbgho    nw      seg3b  bh      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xbghx    vss     seg3   bh      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss

* ------------------------------------------------- dac c, combiner tails
xcd0     vbtail  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=60    l=8    ad=17.4   as=17.4   pd=137.4   ps=137.4   nf=30 $ base of every code
xcd1     cd1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16    l=8    ad=4.64   as=4.64   pd=36.64   ps=36.64   nf=8 $ segments 1 to 3
xcd2     cd2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segments 2 and 3
xcd3     cd3     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=8    ad=1.74   as=1.74   pd=13.74   ps=13.74   nf=3 $ segment 3
xcw1o    vbtail  seg0   cd1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcw1x    vss     nseg0  cd1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcw2o    vbtail  t4b    cd2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcw2x    vss     t4     cd2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcw3o    vbtail  seg3b  cd3     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcw3x    vss     seg3   cd3     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcul0    cl0     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 0 step
xcbl0o   cl      t0b    cl0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbl0x   vss     t0     cl0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcul1    cl1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segment 0 step
xcbl1o   cl      t1b    cl1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbl1x   vss     t1     cl1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcul2    cl2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32   as=2.32   pd=18.32   ps=18.32   nf=4 $ segment 0 step
xcbl2o   cl      t2b    cl2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbl2x   vss     t2     cl2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcglo    vbtail  nseg0  cl      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcglx    vss     seg0   cl      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcqm00a  cm0     ps     cqm00a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm00b  cqm00a  ps     cqm00b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm00c  cqm00b  ps     cqm00c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm00d  cqm00c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcbm0o   cm      t0b    cm0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbm0x   vss     t0     cm0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcqm10a  cm1     ps     cqm10a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm10b  cqm10a  ps     cqm10b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm10c  cqm10b  ps     cqm10c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm10d  cqm10c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm11a  cm1     ps     cqm11a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm11b  cqm11a  ps     cqm11b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm11c  cqm11b  ps     cqm11c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcqm11d  cqm11c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcbm1o   cm      t1b    cm1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbm1x   vss     t1     cm1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcum2    cm2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ middle step
xcbm2o   cm      t2b    cm2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbm2x   vss     t2     cm2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcgmo    vbtail  midn   cm      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcgmx    vss     mid    cm      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcuh0    ch0     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh00a  ch0     ps     cqh00a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh00b  cqh00a  ps     cqh00b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh00c  cqh00b  ps     cqh00c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh00d  cqh00c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcbh0o   ch      t0b    ch0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbh0x   vss     t0     ch0     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcuh1    ch1     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=9.16    ps=9.16    nf=2 $ segment 3 step
xcqh10a  ch1     ps     cqh10a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh10b  cqh10a  ps     cqh10b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh10c  cqh10b  ps     cqh10c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh10d  cqh10c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh11a  ch1     ps     cqh11a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh11b  cqh11a  ps     cqh11b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh11c  cqh11b  ps     cqh11c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh11d  cqh11c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcbh1o   ch      t1b    ch1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbh1x   vss     t1     ch1     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcuh2    ch2     ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10    l=8    ad=2.9    as=2.9    pd=22.9    ps=22.9    nf=5 $ segment 3 step
xcqh20a  ch2     ps     cqh20a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh20b  cqh20a  ps     cqh20b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh20c  cqh20b  ps     cqh20c  vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcqh20d  cqh20c  ps     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=8    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ segment 3 step
xcbh2o   ch      t2b    ch2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcbh2x   vss     t2     ch2     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss
xcgho    vbtail  seg3b  ch      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to the output
xcghx    vss     seg3   ch      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58    ps=4.58    $ steers to vss

* --------------------------------------------------------------- outputs
xnd      vbn     vbn    vss     vss  sky130_fd_pr__nfet_01v8 w=3.1   l=5    ad=0.899  as=0.899  pd=6.78    ps=6.78    $ ring nfet density at 1/16
* The vbp diode sits as low as 0.2 V at ss_cold, so its current comes from
* a moderate-inversion mirror that saturates below 0.15 V.
xnw      nw      nw     vss     vss  sky130_fd_pr__nfet_01v8 w=80    l=6.6  ad=23.2   as=23.2   pd=160.58  ps=160.58  $ moderate inversion
xns0     vbp     nw     vss     vss  sky130_fd_pr__nfet_01v8 w=80    l=6.6  ad=23.2   as=23.2   pd=160.58  ps=160.58  $ copy of xnw
xns1     vbp     nw     vss     vss  sky130_fd_pr__nfet_01v8 w=80    l=6.6  ad=23.2   as=23.2   pd=160.58  ps=160.58  $ copy of xnw
xpd      vbp     vbp    vdd     vdd  sky130_fd_pr__pfet_01v8 w=15.1  l=4    ad=4.379  as=4.379  pd=30.78   ps=30.78   $ ring pfet density at 1/8
xtd      vbtail  vbtail vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58    $ tail unit density at 1/16
.ends kalo_bias
