kalo_bias start-up testbench
* ------------------------------------------------------------------------
* bias_start.sp
* kalo_bias start-up on a supply ramp, and ring ripple
* ------------------------------------------------------------------------
.param ramp_s=100n
.param tripple={ramp_s+10u}
.param tstop={tripple+1u}

* ---------------------------------------------------------------- supply
vdd vdd 0 pwl(0 0 {ramp_s} {vdd})
vmid mid 0 {vdd/2}
vlow low 0 0.2

* ---------------------------------------------------------------- trim at code 16
etrim4 p4 0 vdd 0 1
rt4 p4 trim4 1k
rt3 0  trim3 1k
rt2 0  trim2 1k
rt1 0  trim1 1k
rt0 0  trim0 1k

* ---------------------------------------------------------------- block
xb vdd 0 trim4 trim3 trim2 trim1 trim0 vbn vbp vbtail kalo_bias

* ---------------------------------------------------------------- ring and combiner gate loads
* Per rail and stage one starving device, on every ring node one injection
* limiter, and 16 combiner tail units. xn1 and xp1 are the replicas, their
* drains held at vdd/2 by ammeters.
vin mid dn 0
vip dp  mid 0
xn1  dn   vbn    0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58
xp1  dp   vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xn2  mid  vbn    0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  m=15
xp2  mid  vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=15
xn3  sn   vbn    0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  m=2
xp3  sp   vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=2
xln  mid  vbn    0   0   sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58   ps=8.58   m=18
xlp  mid  vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58  ps=24.58  m=18
xt1  low  vbtail 0   0   sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=16

* ---------------------------------------------------------------- ring switching
* The nine stages of a rail add their 405 MHz content in phase, which is
* about one starving device driven at 405 MHz. xn3 and xp3 stand for one
* device on each rail, driven in phase so that the two rails do not cancel.
vsn sn 0 pulse({vdd/2} 0.1 {tripple} 100p 100p {1.2345n-100p} 2.469n)
vsp sp 0 pulse({vdd/2} {vdd-0.1} {tripple} 100p 100p {1.2345n-100p} 2.469n)

* ---------------------------------------------------------------- run
* The core current is the drain current of xm1, the diode of the first
* core branch. The 100 ns case runs on 0.1 ns steps for the 405 MHz
* switching, and the 1 ms case on steps that follow the ramp.
.param tmax={ramp_s < 1u ? 100p : ramp_s/200+5n}
.csparam tstop={tstop}
.csparam tripple={tripple}
.csparam tmax={tmax}

.control
set num_threads=1
save i(vin) i(vip) @m.xb.xm1.msky130_fd_pr__nfet_01v8[id]
tran 1n $&tstop 0 $&tmax
let icore = @m.xb.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let tend = tstop - 1n
meas tran iref_start_ua find icore at=0
meas tran iref_ua find icore at=$&tend

* settling: last time either replica is outside 0.1 % of its current
* just before the ripple starts
let tref = tripple - 5n
meas tran inend find i(vin) at=$&tref
meas tran ipend find i(vip) at=$&tref
let before = time lt tref
let badn = before * (abs(i(vin) - inend) gt 1e-3*inend)
let badp = before * (abs(i(vip) - ipend) gt 1e-3*ipend)
let settle_ns = vecmax(time * badn)*1e9
let settlep = vecmax(time * badp)*1e9
if settlep > settle_ns
  let settle_ns = settlep
end

* ripple: the shift of either replica's mean over the last 0.5 us of
* switching from its current before the switching, in percent; the
* 405 MHz swing itself is printed for information
let tlate = tstop - 0.5u
meas tran inmax max i(vin) from=$&tlate to=$&tend
meas tran inmin min i(vin) from=$&tlate to=$&tend
meas tran ipmax max i(vip) from=$&tlate to=$&tend
meas tran ipmin min i(vip) from=$&tlate to=$&tend
meas tran inavg avg i(vin) from=$&tlate to=$&tend
meas tran ipavg avg i(vip) from=$&tlate to=$&tend
let swing_n_pct = 50*(inmax - inmin)/inend
let swing_p_pct = 50*(ipmax - ipmin)/ipend
let ripple_n_pct = 100*abs(inavg - inend)/inend
let ripple_p_pct = 100*abs(ipavg - ipend)/ipend
let vbias_ripple_pct = ripple_n_pct
if ripple_p_pct > ripple_n_pct
  let vbias_ripple_pct = ripple_p_pct
end
let iun_ua = inend*1e6
let iup_ua = ipend*1e6
echo "iun_ua = $&iun_ua"
echo "iup_ua = $&iup_ua"
echo "settle_ns = $&settle_ns"
echo "swing_n_pct = $&swing_n_pct"
echo "swing_p_pct = $&swing_p_pct"
echo "ripple_n_pct = $&ripple_n_pct"
echo "ripple_p_pct = $&ripple_p_pct"
echo "vbias_ripple_pct = $&vbias_ripple_pct"
.endc
.end
