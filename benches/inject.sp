* kalo_inject edge timing bench
* ------------------------------------------------------------------------
* inject.sp
* Half-cycle skew of the injection drivers
* ------------------------------------------------------------------------

* supply and reference through 1 kohm with 1 ns edges
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 5n 1n 1n {0.5/45e6-1n} {1/45e6})
rref ref_src ref 1k
xinject vdd 0 ref inj_p inj_n kalo_inject

* stage 0's switches: an nfet and a pfet gate on each line
xdown_p down_p inj_p 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_p   up_p   inj_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown_n down_n inj_n 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_n   up_n   inj_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rdown_p vdd down_p 10k
rup_p   up_p   0   10k
rdown_n vdd down_n 10k
rup_n   up_n   0   10k
cwire_p inj_p 0 5f
cwire_n inj_n 0 5f

.control
set num_threads=1
tran 2p 60n
meas tran ref_rise when v(ref)={vdd/2} rise=2
meas tran ref_fall when v(ref)={vdd/2} fall=2
meas tran inj_p_rise when v(inj_p)={vdd/2} rise=2
meas tran inj_n_rise when v(inj_n)={vdd/2} rise=2
let delay_p = (inj_p_rise - ref_rise) * 1e12
let delay_n = (inj_n_rise - ref_fall) * 1e12
let skew = abs(delay_p - delay_n)
echo "inject_delay_p_ps = $&delay_p"
echo "inject_delay_n_ps = $&delay_n"
echo "inject_skew_ps = $&skew"
.endc
.end
