kalo_bias trim testbench
* ------------------------------------------------------------------------
* bias_trim.sp
* kalo_bias trim law over all 32 codes
* ------------------------------------------------------------------------
.param tcode=1u tfirst=4u
.param tstop={tfirst+32*tcode}

* ---------------------------------------------------------------- supply
vdd vdd 0 pwl(0 0 100n {vdd})
vmid mid 0 {vdd/2}
vlow low 0 0.2

* ---------------------------------------------------------------- trim code, 0 to 31 in time
* Bit b turns on at code 2^b and then toggles every 2^b codes.
vt0 p0 0 pulse(0 {vdd} {tfirst+tcode}  1n 1n {tcode-1n}  {2*tcode})
vt1 p1 0 pulse(0 {vdd} {tfirst+2*tcode}  1n 1n {2*tcode-1n}  {4*tcode})
vt2 p2 0 pulse(0 {vdd} {tfirst+4*tcode}  1n 1n {4*tcode-1n}  {8*tcode})
vt3 p3 0 pulse(0 {vdd} {tfirst+8*tcode}  1n 1n {8*tcode-1n}  {16*tcode})
vt4 p4 0 pulse(0 {vdd} {tfirst+16*tcode} 1n 1n {16*tcode-1n} {32*tcode})
rt4 p4 trim4 1k
rt3 p3 trim3 1k
rt2 p2 trim2 1k
rt1 p1 trim1 1k
rt0 p0 trim0 1k

* ---------------------------------------------------------------- block
vsense vdd vddb 0
xb vddb 0 trim4 trim3 trim2 trim1 trim0 vbn vbp vbtail kalo_bias

* ---------------------------------------------------------------- ring and combiner gate loads
* Per rail and stage one starving device, on every ring node one injection
* limiter, and 16 combiner tail units. xn1, xp1 and xt1 are the replicas,
* their drains held by ammeters.
vin mid dn 0
vip dp  mid 0
xn1  dn   vbn    0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58
xp1  dp   vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xn2  mid  vbn    0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  m=17
xp2  mid  vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=17
xln  mid  vbn    0   0   sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58   ps=8.58   m=18
xlp  mid  vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58  ps=24.58  m=18
vit low dt 0
xt1  dt   vbtail 0   0   sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xt2  low  vbtail 0   0   sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=15

* ---------------------------------------------------------------- run
.csparam tcode={tcode}
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam vsup={vdd}

.control
set num_threads=1
save i(vin) i(vip) i(vit) i(vsense)
tran 1n $&tstop 0 5n

* current of each code, read just before the next edge
let iun = vector(32)
let iup = vector(32)
let settle = vector(32)
let k = 0
while k < 32
  let tst = tfirst + k*tcode
  let tend = tst + tcode - 5n
  meas tran inend find i(vin) at=$&tend
  meas tran ipend find i(vip) at=$&tend
  let iun[k] = inend*1e6
  let iup[k] = ipend*1e6

  * settling: last time either replica is outside 0.1 % of its final current
  let inwin = (time gt tst) * (time lt tend)
  let badn = inwin * (abs(i(vin) - inend) gt 1e-3*inend)
  let badp = inwin * (abs(i(vip) - ipend) gt 1e-3*ipend)
  let tlast = vecmax(time * badn)
  let tlastp = vecmax(time * badp)
  if tlastp > tlast
    let tlast = tlastp
  end
  if tlast > tst
    let settle[k] = (tlast - tst)*1e9
  else
    let settle[k] = 0
  end
  let k = k + 1
end

* figures
* The fine steps are those into codes 9 to 19, the rest are outer steps.
let tmid = tfirst + 16*tcode
let tmidend = tmid + tcode - 5n
meas tran isup avg i(vsense) from=$&tmid to=$&tmidend
meas tran itail find i(vit) at=$&tmidend
let iunit_typ_ua = iun[16]
let iunit_p_typ_ua = iup[16]
let itail_typ_ua = itail*1e6
let bias_power_uw = isup*vsup*1e6
let trim_span = vecmax(iun)/vecmin(iun)
let trim_step_mid_pct = 0
let trim_step_outer_pct = 0
let trim_reversals = 0
let trim_settle_ns = 0
let np_worst_pct = 0
let k = 1
while k < 32
  let step = 100*(iun[k]/iun[k-1] - 1)
  if step <= 0
    let trim_reversals = trim_reversals + 1
  end
  if k > 8 & k < 20
    if step > trim_step_mid_pct
      let trim_step_mid_pct = step
    end
  else
    if step > trim_step_outer_pct
      let trim_step_outer_pct = step
    end
  end
  if settle[k] > trim_settle_ns
    let trim_settle_ns = settle[k]
  end
  let k = k + 1
end
let k = 0
while k < 32
  let np = 100*abs(iup[k]/iun[k] - 1)
  if np > np_worst_pct
    let np_worst_pct = np
  end
  let k = k + 1
end
let fine_centre_ua = sqrt(iun[8]*iun[19])
let fine_low_pct = 100*(1 - iun[8]/fine_centre_ua)
let fine_high_pct = 100*(iun[19]/fine_centre_ua - 1)
print iun iup settle
echo "iunit_typ_ua = $&iunit_typ_ua"
echo "iunit_p_typ_ua = $&iunit_p_typ_ua"
echo "fine_centre_ua = $&fine_centre_ua"
echo "fine_low_pct = $&fine_low_pct"
echo "fine_high_pct = $&fine_high_pct"
echo "trim_span = $&trim_span"
echo "trim_step_mid_pct = $&trim_step_mid_pct"
echo "trim_step_outer_pct = $&trim_step_outer_pct"
echo "trim_reversals = $&trim_reversals"
echo "trim_settle_ns = $&trim_settle_ns"
echo "trim_np_worst_pct = $&np_worst_pct"
echo "itail_typ_ua = $&itail_typ_ua"
echo "bias_power_uw = $&bias_power_uw"
.endc
.end
