Design notes
============

Operation
---------

Both stages are common-emitter npn13G2 amplifiers on the 0.5 V collector rail. Each is 20 units of one
npn13G2 (Nx = 1), with a ballast of four rppd segments per unit that drops 94 mV (3.6 VT) at the unit
current. The stages sit at a VCE near 0.38 V at tt, so the base-collector junction is forward by about
0.4 V. This is the weak-saturation regime of Chapter IV of the dissertation "Using Complementary
Silicon-Germanium Transistors for Design of High-Performance RF Front-Ends", in which a SiGe HBT keeps
most of its fT while the collector rail is below a VBE.

The bias block forces a PTAT current (VT ln 8 across rppd) and mirrors it through cascoded sg13_hv PMOS
devices into one reference unit per stage. A reference unit is the stage's own unit, ballast included,
and its base is fed through 20 times the stage's base resistor, so it sees the stage unit's VBE and the
stage copies it 20 to 1. gm = IC / VT therefore follows a current that is proportional to absolute
temperature and divided by an rppd value, and stays flat from -40 to 125 C. Each replica is one more unit
of its stage, with its base fed through 20 base-resistor units in series and its emitter through one
ballast and an sg13_lv switch.

Unit currents are 120 uA in stage 1 and 150 uA in stage 2 at 27 C. At 80 and 100 uA (the first plan)
fT at VCE 0.4 V is near 75 GHz and the gain at ss_hot fell to 8 dB, so the currents were raised. fT is
then about 110 GHz and vcc carries 5.4 mA.

Model limits
------------

The npn13G2 model is fitted for VCE from 0.4 to 2.0 V and VBE from 0.65 to 0.96 V. Every figure at
vcc 0.45 V (ss_hot, ss_cold, ff_hot) uses the model below its fitted VCE, since the stages sit near
0.32 V there. Cold corners take the replica and reference VBE above 0.96 V. These figures are the
model's extrapolation and must be confirmed by measurement, as the dissertation found for its own
saturated LNA (section 4.4).

Design failures
---------------

Capacitive emitter bypass
   The first stage 1 bypassed its ballast with 2 pF, and its base showed -91 ohm at 3.2 GHz, because
   below the series resonance of le and the bypass the emitter is capacitive and beta turns that into a
   negative input resistance. The bypass is now 20 pF, which moves the resonance near 2.5 GHz and leaves
   the base resistive (checked from 0.1 to 40 GHz with an ac current probe at tt).

Miller feedback with an inductive load
   With undamped tanks the base of stage 1 showed -16 ohm at 10 GHz and S11 rose above 0 dB from 4 to
   9 GHz (K of -27 at 3.2 GHz), since below its resonance the collector load is inductive and the
   collector-base capacitance then feeds back a negative conductance. The tanks are damped to a q near
   2 by rp in each stage, and stage 2 has a 15 ohm base stopper. K is above 4 at every corner.

Base-emitter capacitor for a broad match
   A cap_cmim from base to emitter (0.2 to 0.6 pF) was tried to lower the input q and hold S11 over the
   corners. It made K negative and the noise figure 5 dB at tt, and it was dropped.

Stage current read in the wrong branch
   The test-pin error at tt read 3.8% for stage 1 with no mismatch, because the damping resistor from
   collector to supply carried 4% of the collector current beside the inductor in which the stage
   current is read. The damping resistor now returns to ground through a 5 pF dc block, and the error
   without mismatch is -0.5%.

Transient benches started from live rails
   The start-up row read 0 us with the core never tested, because ngspice takes a source's dc value for
   the first operating point of a transient, so the rails were already up. Ramped benches now give the
   sources a dc value of 0, and the start-up bench takes its intended currents from an operating point
   at the final rails.

Noise temperature of the source resistor
   A resistor's temp= parameter shifts its noise temperature from 27 C in ngspice 45 rather than setting
   it, so a source at temp=16.85 read 317 K. The noise bench uses a silent source resistor and the
   measurement adds the source's 290 K noise itself.

Undersized hv PMOS mirror
   The first mirror devices (w=2u l=8u) needed 2.4 V of VSG at 10 uA, so the mirror left saturation at
   vbias 3.0 V (1.5% spread) and the cascode-gate diode saw 3.2 V. They are now w=8u l=4u with
   w=8u l=1u cascodes and a w=2u l=4u cascode-gate diode.

Start-up latch carried up by the rail
   On the first ramps the core never started, because the latch node hold rose with vbias through the
   pull and detect capacitances, so the start-up device never conducted. A 0.6 pF cap_cmim from hold to
   ground sets the latch at power-up.

Start-up
--------

The core starts when vbias passes about 2.1 V, 6 to 8 us into a 10 us ramp, and both stage currents
are within 5% of their operating point before the ramp ends at every start-up combination. As the core
starts the stage currents overshoot to about twice their final value for 0.3 us.

The latch and the core also have a dc solution with the core off. A transient that ramps from 0 V
always sets the latch through its capacitor, but a ramp far slower than the latch's time constant, or a
brown-out that does not reach 0 V, could leave the core off. The block benches start from
``.nodeset v(xbias.hold)=0`` for this reason. No dc-stable start-up without standing current was found
yet, and this remains open.

The model limits of the hv devices were measured by the block bench (largest VGS 1.74 V, VGD 1.65 V,
VDS 2.37 V over the corners), because ngspice's safe-operating-area check (``.option warn=1``) reports
nothing for the OSDI MOS models. VDB reaches 3.6 V and VSB 2.1 V against a model limit of 1.6 V. This
is not met, and it is held against the process's junction breakdown of 12 V instead.
