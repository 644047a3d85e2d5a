* ------------------------------------------------------------------------
* kalo_bias.spice
* Constant-gm bias with segmented starving-current trim
* ------------------------------------------------------------------------
.subckt kalo_bias vdd vss trim4 trim3 trim2 trim1 trim0 vbn vbp vbtail

* ---------------------------------------------------------------- core
xm1      ng      ng      vss     vss  sky130_fd_pr__nfet_01v8 w=10     l=4      ad=2.9     as=2.9     pd=20.58   ps=20.58   $ weak inversion
xm2      pg      ng      rs      vss  sky130_fd_pr__nfet_01v8 w=80     l=4      ad=23.2    as=23.2    pd=164.64  ps=164.64  nf=8 $ K = 8
xr1      rs      vss     vss  sky130_fd_pr__res_high_po w=2 l=220 $ 2 uA at tt
xm3      pg      pg      vdd     vdd  sky130_fd_pr__pfet_01v8 w=9      l=6      ad=2.61    as=2.61    pd=19.74   ps=19.74   nf=3 $ strong inversion for match
xm4      ng      pg      vdd     vdd  sky130_fd_pr__pfet_01v8 w=9      l=6      ad=2.61    as=2.61    pd=19.74   ps=19.74   nf=3

* ---------------------------------------------------------------- start-up
* kick is held high by the long pull-up until xs2 sees core current.
xs1      kick    vss     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42   l=20     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak pull-up
xs2      kick    ng      vss     vss  sky130_fd_pr__nfet_01v8 w=10     l=4      ad=2.9     as=2.9     pd=20.58   ps=20.58   $ copy of xm1
xs3      pg      kick    vss     vss  sky130_fd_pr__nfet_01v8 w=1      l=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
* While kick is high the gate lines of the dac and of vbp are pulled down
* too, because their diodes would take microseconds to slew them from vdd.
xs4      ps      kick    vss     vss  sky130_fd_pr__nfet_01v8 w=1      l=0.5    ad=0.29    as=0.29    pd=2.58    ps=2.58    $ slews ps in tens of ns
xs5      vbp     kick    vss     vss  sky130_fd_pr__nfet_01v8 w=2      l=0.5    ad=0.58    as=0.58    pd=4.58    ps=4.58    $ slews vbp in tens of ns

* ---------------------------------------------------------------- falling share
* xrc takes the diode voltage of xmd over its resistance. xm10 less the
* copy xme leaves a third of the core current plus the xrc current.
xm9      cd      pg      vdd     vdd  sky130_fd_pr__pfet_01v8 w=9      l=6      ad=2.61    as=2.61    pd=19.74   ps=19.74   nf=3
xmd      cd      cd      vss     vss  sky130_fd_pr__nfet_01v8 w=40     l=4      ad=11.6    as=11.6    pd=82.32   ps=82.32   nf=4 $ weak inversion, falling vgs
xrc      cd      vss     vss  sky130_fd_pr__res_high_po w=1 l=1000
xm10     ns      pg      vdd     vdd  sky130_fd_pr__pfet_01v8 w=12     l=6      ad=3.48    as=3.48    pd=26.32   ps=26.32   nf=4 $ four thirds of xm3
xme      ns      cd      vss     vss  sky130_fd_pr__nfet_01v8 w=40     l=4      ad=11.6    as=11.6    pd=82.32   ps=82.32   nf=4
xns      ns      ns      vss     vss  sky130_fd_pr__nfet_01v8 w=8      l=8      ad=2.32    as=2.32    pd=17.16   ps=17.16   nf=2
xnc      ps      ns      vss     vss  sky130_fd_pr__nfet_01v8 w=16     l=8      ad=4.64    as=4.64    pd=34.32   ps=34.32   nf=4
xps      ps      ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=32     l=4      ad=9.28    as=9.28    pd=73.28   ps=73.28   nf=16 $ dac reference

* ---------------------------------------------------------------- trim decoder
xi0p     t0b     trim0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xi0n     t0b     trim0   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xi1p     t1b     trim1   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xi1n     t1b     trim1   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xi2p     t2b     trim2   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xi2n     t2b     trim2   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xi3p     t3b     trim3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xi3n     t3b     trim3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xi4p     t4b     trim4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xi4n     t4b     trim4   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* code 8 and up
xo8pa    o8x     trim4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15   ad=0.58    as=0.58    pd=4.58    ps=4.58
xo8pb    s8b     trim3   o8x     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15   ad=0.58    as=0.58    pd=4.58    ps=4.58
xo8na    s8b     trim4   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xo8nb    s8b     trim3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xs8p     s8      s8b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xs8n     s8      s8b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* code 20 and up
xo20pa   s20b    trim4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xo20pb   o20x    trim3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15   ad=0.58    as=0.58    pd=4.58    ps=4.58
xo20pc   s20b    trim2   o20x    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15   ad=0.58    as=0.58    pd=4.58    ps=4.58
xo20na   s20b    trim4   o20y    vss  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xo20nb   o20y    trim3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xo20nc   o20y    trim2   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xs20p    s20     s20b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xs20n    s20     s20b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* code 24 and up
xo24pa   s24b    trim4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xo24pb   s24b    trim3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xo24na   s24b    trim4   o24x    vss  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xo24nb   o24x    trim3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xs24p    s24     s24b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15   ad=0.29    as=0.29    pd=2.58    ps=2.58
xs24n    s24     s24b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ---------------------------------------------------------------- trim dac
* Every branch conducts at all times and is steered to vbn or to vss, so
* the gate line ps keeps its charge when the code changes. Inside a
* segment the branches share one length and differ in fingers only.
xb0      vbn     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=56     l=4      ad=16.24   as=16.24   pd=128.2  ps=128.2  nf=28 $ base of every code
* bases switched in at codes 8, 16, 20 and 24
xa8      a8      ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=16     l=5.063  ad=4.64    as=4.64    pd=36.64   ps=36.64   nf=8 $ eight steps of codes 0 to 7
xa8o     vbn     s8b     a8      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa8x     vss     s8      a8      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa16     a16     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=16     l=20     ad=4.64    as=4.64    pd=36.64   ps=36.64   nf=8 $ eight fine steps
xa16o    vbn     t4b     a16     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa16x    vss     trim4   a16     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa20f    a20     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=6      l=20     ad=1.74    as=1.74    pd=13.74   ps=13.74   nf=3 $ three fine steps
xa20h    a20     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=3.922  ad=0.58    as=0.58    pd=4.58    ps=4.58    nf=1 $ one step of codes 20 to 23
xa20o    vbn     s20b    a20     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa20x    vss     s20     a20     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa24h    a24     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=6      l=3.922  ad=1.74    as=1.74    pd=13.74   ps=13.74   nf=3 $ three steps of codes 20 to 23
xa24t    a24     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=3.604  ad=0.58    as=0.58    pd=4.58    ps=4.58    nf=1 $ one step of codes 24 to 31
xa24o    vbn     s24b    a24     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xa24x    vss     s24     a24     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
* codes 0 to 7
xgl0     gl0     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=5.063  ad=0.58    as=0.58    pd=4.58    ps=4.58 nf=1
xgl0o    gl      t0b     gl0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgl0x    vss     trim0   gl0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgl1     gl1     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4      l=5.063  ad=1.16    as=1.16    pd=9.16    ps=9.16    nf=2
xgl1o    gl      t1b     gl1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgl1x    vss     trim1   gl1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgl2     gl2     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8      l=5.063  ad=2.32    as=2.32    pd=18.32   ps=18.32   nf=4
xgl2o    gl      t2b     gl2     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgl2x    vss     trim2   gl2     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xglo     vbn     s8      gl      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xglx     vss     s8b     gl      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
* fine steps, codes 8 to 19
xgf0     gf0     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=20     ad=0.58    as=0.58    pd=4.58    ps=4.58 nf=1
xgf0o    gf      t0b     gf0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgf0x    vss     trim0   gf0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgf1     gf1     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4      l=20     ad=1.16    as=1.16    pd=9.16    ps=9.16    nf=2
xgf1o    gf      t1b     gf1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgf1x    vss     trim1   gf1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgf2     gf2     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8      l=20     ad=2.32    as=2.32    pd=18.32   ps=18.32   nf=4
xgf2o    gf      t2b     gf2     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgf2x    vss     trim2   gf2     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgfo     gfy     s8b     gf      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgfp     vbn     s20     gfy     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgfx     vss     s8      gf      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgfy     vss     s20b    gf      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
* codes 20 to 23
xgh0     gh0     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=3.922  ad=0.58    as=0.58    pd=4.58    ps=4.58 nf=1
xgh0o    gh      t0b     gh0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgh0x    vss     trim0   gh0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgh1     gh1     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4      l=3.922  ad=1.16    as=1.16    pd=9.16    ps=9.16    nf=2
xgh1o    gh      t1b     gh1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgh1x    vss     trim1   gh1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgho     ghy     s20b    gh      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xghp     vbn     s24     ghy     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xghx     vss     s20     gh      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xghy     vss     s24b    gh      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
* codes 24 to 31
xgt0     gt0     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2      l=3.604  ad=0.58    as=0.58    pd=4.58    ps=4.58 nf=1
xgt0o    gt      t0b     gt0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgt0x    vss     trim0   gt0     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgt1     gt1     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4      l=3.604  ad=1.16    as=1.16    pd=9.16    ps=9.16    nf=2
xgt1o    gt      t1b     gt1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgt1x    vss     trim1   gt1     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgt2     gt2     ps      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8      l=3.604  ad=2.32    as=2.32    pd=18.32   ps=18.32   nf=4
xgt2o    gt      t2b     gt2     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgt2x    vss     trim2   gt2     vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgto     vbn     s24b    gt      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58
xgtx     vss     s24     gt      vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.35   ad=0.58    as=0.58    pd=4.58    ps=4.58

* ---------------------------------------------------------------- outputs
xnd      vbn     vbn     vss     vss  sky130_fd_pr__nfet_01v8 w=6.444   l=6      ad=1.869   as=1.869   pd=14.05   ps=14.05   nf=2 $ ring nfet density / 1.38, for the core's node and route loads
xnp      vbp     vbn     vss     vss  sky130_fd_pr__nfet_01v8 w=22.56   l=6      ad=6.543   as=6.543   pd=49.19   ps=49.19   nf=7 $ 3.5 times xnd, so vbp settles with vbn
xpd      vbp     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=22.56   l=2      ad=6.543   as=6.543   pd=49.19   ps=49.19   nf=7 $ ring pfet density / 1.38 at 1.75 times the dac current
xpt      vbtail  vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.566   l=2      ad=1.034  as=1.034  pd=7.712   ps=7.712 $ tail unit current unchanged by the law's scale
xtd      vbtail  vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=1      l=1      ad=0.29    as=0.29    pd=2.58    ps=2.58    $ half a tail unit
xcp      vdd     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=20     l=20     ad=5.8     as=5.8     pd=40.58   ps=40.58   $ decoupling
.ends kalo_bias
