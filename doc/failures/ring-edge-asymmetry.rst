.. ------------------------------------------------------------------------
.. ring-edge-asymmetry.rst
.. Single-ended edge asymmetry and the injected stage
.. ------------------------------------------------------------------------

=================================================
Single-ended edge asymmetry at the injected stage
=================================================

1. Failure
==========

With the first-cut stage (latch devices 1/1.5 um and 0.42/1.5 um, level
injection through an unstarved 1/0.5 um nfet on each node) the whole IP
locked and flipped at tt, but the 45 MHz sideband at the load was near
-13 dBc and the carrier phase, read at every zero crossing, moved by more
than 10 degrees inside each reference cycle, so the flip settling figure
read the whole 400 ns between the two toggles. These figures came from
the tx bench at tt with a scratch stand-in for the bias (ideal currents)
and the combiner's first cut, on the schematic.

2. Cause
========

Scratch runs of the ring with ideal bias currents, 30 fF per node for the
combiner and a 45 MHz reference through kalo_inject (1.2 us, 50 ps steps,
phases averaged over 18 locked cycles) show two effects.

- The vdd/2 crossings of each rail alternate between short and long
  spacings (about 17 and 23 degrees). A p output crosses vdd/2 about
  3 degrees after the n output of the same stage when it rises and about
  3 degrees before it when it falls, because the two outputs do not swing
  symmetrically about vdd/2 and the weak latch does not pull them into
  step. Raising the pfet starving current by 10 % moved this by only a
  few tenths of a degree. A latch of 0.25 um length, or a stronger latch
  pfet, removed most of it but slowed the ring steeply (a 10 % current
  step then moved the frequency by 15 %) and is no longer weaker than the
  starved inverters.
- The reference pins both edges of p0 (its fall directly through the
  injection nfet, its rise through the n rail and the latch), so p0's
  high time is set by the reference's 50 % duty cycle while the free
  ring would keep the alternating pattern above. The injected stage
  absorbs the difference, about 8 degrees between the two half cycles,
  and the pulse of stack (p8, p0) comes out about 6 degrees narrower
  than the others once per reference cycle.

Pulsed injection (0.6 to 2.5 ns pulses) with a pfet pull-up added on
every node did not change the pattern, which confirms that the cause is
the rails' edge asymmetry rather than the length of the injection.

3. Fix
======

Not fixed in the first cut. The stage must be balanced so that both
outputs of a stage cross vdd/2 together (starving current ratio, latch
balance and switch sizes chosen together), after which the injected
stage only absorbs the detuning. The edge_spacing, spur and flip_settle
rows stay in signoff/pending with their best figures until then.
