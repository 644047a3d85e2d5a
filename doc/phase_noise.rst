.. ------------------------------------------------------------------------
.. phase_noise.rst
.. Carrier phase-noise estimate from .noise
.. ------------------------------------------------------------------------

==========================
Phase noise of the carrier
==========================

1. Estimate
===========

The phase noise of the 405 MHz carrier is an estimate from .noise on the
schematic. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise of the switching ring is taken from
small-signal analyses at operating points read from noiseless transients.
The reference's own noise is not included, and neither is the noise of
kalo_inject, kalo_combiner or the supply.

The estimate has three parts. The devices of each ring stage add a random
delay at each of the 18 differential crossings of a ring cycle, which gives
the free-running ring a phase noise falling as 1/f\ :sup:`2`. The noise
of kalo_bias on vbn and vbp, thermal and flicker, moves the starving
current of every stage at once, so it is a frequency noise common to the
whole ring. Inside the lock the reference holds the carrier phase, which
removes both up to the tracking bandwidth of the injection. The relations
between jitter, frequency noise and phase noise are those of RF
Microelectronics (second edition), chapter Oscillators, section Phase
Noise.

The carrier is made from the ring's 18 edges, so its time jitter is that of
the ring and its phase noise lies 20 log10(9) = 19.1 dB above the ring's
own at 45 MHz. Every phase-noise figure below is referred to the carrier.

2. Ring devices
===============

The uninjected stages of the free-running ring are alike, so one stage is
analysed. The free-running transient gives, at each zero crossing of
p\ *k* - n\ *k*, the levels of the stage's inputs, of its outputs and of
the next stage's outputs. The noise deck freezes one kalo_stage in that
state. Its inputs are held by sources, and its outputs and the next
stage's outputs are held at their crossing levels through 1 MH inductors,
which carry the stage current at DC and leave the nodes free at every
analysed frequency. The deck also holds kalo_bias at the code, the
combiner on every ring node, and the other seven stages at rest levels as
the load of vbn and vbp. .noise gives the one-sided density S(f) of
p0 - n0 at a rising and at a falling crossing.

The frozen stage stands for a state that lasts about one stage delay
t\ :sub:`d` = T/18. The voltage error at the crossing is taken as the
change of the frozen output over t\ :sub:`d`::

    sigma_v^2 = integral over f of S(f) * 4 sin^2(pi f t_d)

For a capacitive node with a white noise current this is the charge that
the current adds in t\ :sub:`d`, i\ :sub:`n`\ :sup:`2` t\ :sub:`d` / (2
C\ :sup:`2`). The weight removes the low-frequency part of S(f), where the
frozen stage has a gain that a moving edge never sees. The jitter of a
crossing is sigma_v over the slope of p\ *k* - n\ *k* at that crossing in
the free-running transient. The 18 crossings of a ring cycle add as
independent::

    sigma_T^2 = 9 (sigma_t,rising^2 + sigma_t,falling^2)
    kappa^2   = sigma_T^2 / T
    L_ring(df) = 10 log10(f_c^2 kappa^2 / df^2)

with T the free-running period and f\ :sub:`c` = 9/T the carrier.

3. Bias lines
=============

The free-running transient steps vbn, then vbp, by 2 mV and reads the ring
period after each step, which gives k\ :sub:`n` = d ln f / d vbn and
k\ :sub:`p` = d ln f / d vbp. The noise deck gives the densities of vbn,
of vbp and of vbn - vbp, and from these the real part of their cross
density. The fractional frequency noise of the ring and its phase noise
are::

    S_y(f)     = k_n^2 S_n(f) + k_p^2 S_p(f) + 2 k_n k_p Re S_np(f)
    L_bias(df) = 10 log10(f_c^2 S_y(df) / (2 df^2))

This holds for offsets well below the ring frequency, where the bias moves
slowly against one ring cycle. It includes the flicker noise of kalo_bias,
which gives a 1/f\ :sup:`3` slope where it dominates. The poly resistors
of kalo_bias make thermal noise in .noise. The bench fails if the
per-device summary of the noise on vbn lists no resistor noise, and prints
the resistors' share at 1 MHz as bias_resistor_noise_pct.

4. Locking
==========

Inside the lock the carrier phase follows the reference through a
first-order tracking bandwidth f\ :sub:`p`::

    L_locked(df) = L_free(df) * df^2 / (df^2 + f_p^2)

where L_free is the sum of the ring and bias parts. f\ :sub:`p` is the
detuning divided by the carrier phase shift that it causes in radians,
read in a locked transient. The reference frequency is stepped 1 % up and
down, and then vbn is stepped to detune the free-running ring by the same
1 % either way. The carrier phase is the mean of the 18 differential
crossing phases less their slots, over three whole reference cycles after
four cycles of settling. The two readings (lock_bandwidth_mhz_estimate and
lock_bandwidth_vbn_mhz_estimate) agree within 5 % at every corner, and the
reference reading is used.

The measured f\ :sub:`p` is 6.8 to 8.2 MHz, about five times what Adler's
relation gives from the lock range of the ring bench (doc/ring.rst). That
relation puts f\ :sub:`p` at 45 MHz times the square root of
h\ :sup:`2` - o\ :sup:`2`, with h the half-width of the lock range in
d_free and o the distance of the code from its centre, which is 1.5 MHz at
tt. The injection's phase characteristic is much steeper at the lock point
than a sine, so the lock range understates the suppression of phase
noise.

5. Bench
========

The phase_noise bench (benches/phase_noise.py, bench ``phase_noise`` of
signoff/kalo_tx.toml) runs at the first recorded code of trim/codes.csv.
The transients drive vbn, vbp and vbtail from sources at kalo_bias's
operating point at that code, with an ideal supply, so they carry neither
bias ripple nor supply ringing. The runs are listed below.

=================== ============ ===================================================
Run                 Analysis     Figures
=================== ============ ===================================================
bias                op           vbn, vbp and vbtail at the code
free-running ring   tran, 50 ps  period, crossing levels and slopes over two cycles,
                                 then the period after each 2 mV bias step
noise               noise        S(f) of the frozen stage at each crossing direction,
                                 1 Hz to 100 GHz, densities of vbn, vbp and
                                 vbn - vbp, 1 Hz to 1 GHz, summary at 0.1 and 1 MHz
locked ring         tran, 100 ps f\ :sub:`p` from 1 % reference and vbn steps
=================== ============ ===================================================

The noise deck keeps the default solver, because KLU breaks .noise. The
free-running ring is the ring bench's, built from kalo_stage with every
injection switch off, and both transients load every ring node with
kalo_combiner. One corner takes 1.9 to 2.2 CPU minutes, most of it in the
locked transient.

6. Results
==========

The figures below come from the phase_noise bench at each corner
(schematic, runs/phase_noise.md). They are estimates from .noise and leave
out the reference's own noise. Phase noise is in dBc/Hz at the 405 MHz
carrier.

========================================== ========= ========= =========
Figure                                     tt        ss_cold   ff_hot
========================================== ========= ========= =========
code                                       13        27        5
free-running frequency (MHz)               44.94     45.29     44.77
stage delay (ps)                           1236      1227      1241
slope of p\ *k* - n\ *k* (V/ns)            1.75      1.91      1.42
jitter of one crossing (fs rms)            782       784       986
period jitter from the ring (fs rms)       3318      3327      4183
k\ :sub:`n`, k\ :sub:`p` (% per mV)        0.62,     0.60,     0.56,
                                           -0.14     -0.08     -0.25
poly resistor share of vbn noise at 1 MHz  4.8 %     7.5 %     3.6 %
f\ :sub:`p` (MHz)                          7.15      6.81      8.22
free-running, 100 kHz                      -52.2     -53.7     -50.1
free-running, 100 kHz, ring part only      -80.9     -80.8     -79.0
free-running, 1 MHz                        -77.8     -79.0     -76.1
free-running, 1 MHz, ring part only        -100.9    -100.8    -99.0
free-running, 10 MHz                       -117.6    -117.2    -116.4
locked, 100 kHz                            -89.3     -90.3     -88.4
locked, 1 MHz                              -95.0     -95.8     -94.4
locked, 10 MHz                             -119.4    -118.8    -118.7
========================================== ========= ========= =========

The bias part sets the phase noise up to a few MHz, 22 to 29 dB above the
ring part at 100 kHz and 1 MHz. Its largest sources on vbn are xns and xnc
of the falling-share path, with about 26 and 14 % of the noise on vbn at
1 MHz at tt, and the poly resistors add 4 to 8 %. From 1 to 10 MHz the
bias part falls by about 42 dB, 20 dB of it from the 1/f\ :sup:`2` law and
the rest from the bandwidth of vbn and vbp, which the ring's gate load on
the diodes of kalo_bias sets. At 10 MHz the two parts are about equal.

7. Limits of the estimate
=========================

The ring part rests on a stationary analysis of a stage frozen at its
crossing, integrated over one stage delay. A window of half or twice
t\ :sub:`d` moves it by about 3 dB. The flicker noise of the ring's own
devices (the 1/f\ :sup:`3` region of a free-running ring) is not included.
Each starving device moves only its own stage, so together they give about
1/18 of the frequency noise that the same gate noise, common on vbn, would
give. The
locking relation is first order, so the locked figures at 10 MHz, above
f\ :sub:`p`, only indicate the level. The reference, kalo_inject,
kalo_combiner and the supply add their own noise to every figure.
