# Free-running spread on kalo_bias

This is a record of the first cut of kalo_bias (292 devices). The netlist
named below is that first cut, not the present circuits/kalo_bias.spice,
whose figures are in doc/bias.rst.

The ring runs free on kalo_bias at code 16 (trim4 high, the other pins
low, each through 1 kohm). The injection gates are tied to vss, so every
node keeps its even load, and every ring node carries 30 fF of estimated
combiner load. The combiner tail gates (24 units of 2/1 um at 0.2 V drain)
load vbtail. The bias is powered by a 100 ns ramp at t = 0 and the ring by
its own 100 ns ramp at 10 us, once the bias has settled, and the frequency
is the mean over 60 cycles of p0 from 12 us on. All runs are schematic,
ngspice through `signoff sim`, one thread.

The crossings are the corners that the specification's ranges allow
beyond the three CI corners.

| Name            | Process | vdd    | Temperature | res and cap |
|-----------------|---------|--------|-------------|-------------|
| tt              | tt      | 1.80 V | 27 C        | nominal     |
| ss_cold         | ss      | 1.62 V | -20 C       | high        |
| ff_hot          | ff      | 1.98 V | 85 C        | low         |
| ff_hot_lowv     | ff      | 1.62 V | 85 C        | low         |
| ss_cold_highv   | ss      | 1.98 V | -20 C       | high        |
| ss_cold_res_low | ss      | 1.62 V | -20 C       | low         |
| ff_hot_res_high | ff      | 1.98 V | 85 C        | high        |

## Runs

Each run is `signoff sim CONFIG free --corner NAME` from the project root,
with CONFIG a models configuration holding the seven corners above, the
cells kalo_bias, kalo_stage and kalo_ring, and the bench `free` below.
The bias netlist of the second table is circuits/kalo_bias.spice as it
stands. The first table used a copy of it without the falling share:
xm9, xmd, xc1 to xc6 and xme removed, and xm10 changed to w=49.3 l=18
(ad=as=14.297, pd=ps=99.18), which gives the same I_unit at tt and code 16
(91.4 uA for the mean of the nfet and pfet loads in both netlists).

```
* free-running ring on kalo_bias at a fixed code, ring powered once the bias has settled
.param code=16 tstop=3u cext=30f
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vdd vdd 0 pwl(0 0 100n {vdd})
vddr vddr 0 pwl(0 0 10u 0 10.1u {vdd})
vt4 p4s 0 {b4*vdd}
vt3 p3s 0 {b3*vdd}
vt2 p2s 0 {b2*vdd}
vt1 p1s 0 {b1*vdd}
vt0 p0s 0 {b0*vdd}
rt4 p4s trim4 1k
rt3 p3s trim3 1k
rt2 p2s trim2 1k
rt1 p1s trim1 1k
rt0 p0s trim0 1k
xb vdd 0 trim4 trim3 trim2 trim1 trim0 vbn vbp vbtail kalo_bias
xr vddr 0 vbn vbp 0 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8 kalo_ring
xlt low vbtail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vlow low 0 0.2
cx0 p0 0 {cext}
cx1 p1 0 {cext}
cx2 p2 0 {cext}
cx3 p3 0 {cext}
cx4 p4 0 {cext}
cx5 p5 0 {cext}
cx6 p6 0 {cext}
cx7 p7 0 {cext}
cx8 p8 0 {cext}
cy0 n0 0 {cext}
cy1 n1 0 {cext}
cy2 n2 0 {cext}
cy3 n3 0 {cext}
cy4 n4 0 {cext}
cy5 n5 0 {cext}
cy6 n6 0 {cext}
cy7 n7 0 {cext}
cy8 n8 0 {cext}
.control
set num_threads=1
save v(p0) v(vbn) v(vbp)
tran 200p 14u 0 200p
meas tran t1 when v(p0)=0.8 rise=1 from=12u
meas tran t2 when v(p0)=0.8 rise=61 from=12u
let f = 60/(t2-t1)
let f_mhz = f/1e6
echo "f_mhz = $&f_mhz"
print f
meas tran vbn_end find v(vbn) at=13.99u
meas tran vbp_end find v(vbp) at=13.99u
.endc
.end
```

The other codes were run with `--at code=N`.

## Core alone

Beta-multiplier core only, code 16 (first netlist above).

| Corner          | f (MHz) |
|-----------------|---------|
| tt              | 46.49   |
| ss_cold         | 33.30   |
| ff_hot          | 61.53   |
| ff_hot_lowv     | 56.89   |
| ss_cold_highv   | 35.36   |
| ss_cold_res_low | 41.49   |
| ff_hot_res_high | 47.73   |

The spread is 1.848 : 1 (61.53 over 33.30 MHz). The core current
rises with absolute temperature over the resistance, so the cold corners
run slow and the hot ones fast, and the resistor corner adds on top.

## With the falling share

circuits/kalo_bias.spice, code 16.

| Corner          | f (MHz) | I_unit at code 16 (uA) |
|-----------------|---------|------------------------|
| tt              | 46.50   | 91.3                   |
| ss_cold         | 38.47   | 80.1                   |
| ff_hot          | 52.19   | 104.8                  |
| ff_hot_lowv     | 51.13   | 100.6                  |
| ss_cold_highv   | 41.48   | 84.7                   |
| ss_cold_res_low | 47.23   | 110.1                  |
| ff_hot_res_high | 38.53   | 76.1                   |

I_unit is the nfet replica current of bias_trim at that corner. The
spread is 1.357 : 1 (52.19 over 38.47 MHz). What is left follows the
resistor corner: both slow cases have res high and both fast ones res low,
and the res_high_po sheet corner alone moves the current by 1.32 : 1.

## Codes at the extremes

The slowest and fastest cases were run again at the end code of the law
(same bench and netlist, `--at code=N`).

| Corner          | Code | f (MHz) |
|-----------------|------|---------|
| ss_cold         | 31   | 45.92   |
| ff_hot_res_high | 31   | 50.12   |
| ff_hot          | 0    | 39.41   |

Every case therefore reaches 45 MHz inside the 32 codes. The margin is
2.0 % of frequency at ss_cold, the slowest case, and 12.4 % at ff_hot, the
fastest. From the two codes of each pair the ring frequency goes as the
0.65 power of I_unit at ss_cold, the 0.94 power at ff_hot and the 0.96
power at ff_hot_res_high. Interpolating along the law measured by
bias_trim at the same corner, 45 MHz falls between codes 29 and 30 at
ss_cold, 27 and 28 at ff_hot_res_high, and 4 and 5 at ff_hot. At tt, with
the 0.83 power that the ring shows on ideal starving currents (scratch
runs at 70, 85 and 100 uA), it falls near code 10. These codes are
estimates. The recorded sweep must find them on the ring bench.
