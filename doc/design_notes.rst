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

Stage-current spread
--------------------

Both stages copy one PTAT current, so core mismatch moves both gains together. The core is built from
4 small units against 32 large ones, because one small unit alone would give the PTAT current a sigma
near 5%. With 30 mismatch samples at tt the stage currents have a sigma of 3.1% (stage 1, 2.32 to
2.57 mA) and 3.0% (stage 2, 2.88 to 3.21 mA), from ``signoff sim signoff/snowlark.toml oppoint
--corner tt --samples 30`` on the schematic. The rows that hold S21, K and the noise figure with 10
mismatch samples at every corner give a worst S21 of 11.24 dB at ss_hot, 0.38 dB below the same corner
without mismatch.

The test-pin error without mismatch is -0.5% (stage 1) and -0.7% (stage 2) at tt. With 30 samples its
sigma is 2.5 to 3.0%, close to the 2.2% that 10% of npn13G2 area and a 94 mV ballast predict, and the
worst sample reads 9.8% at ff_cold against the 10% limit. Widening the ballast segments from 2 to 4 um
left the spread unchanged, so the npn13G2 area dominates. More margin needs a larger ballast drop or a
replica of two units, both of which cost headroom or area, and comes with corner closure.

Model limits
------------

The npn13G2 model is fitted for VCE from 0.4 to 2.0 V and VBE from 0.65 to 0.96 V. Every figure at
vcc 0.45 V (ss_hot, ss_cold, ff_hot) uses the model below its fitted VCE, since the stages sit at 0.28
to 0.36 V there, and so does tt, where they sit at 0.38 V. Only ff_cold (vcc 0.65 V) keeps the stages
inside the fitted VCE range. A cold VBE above 0.96 V was expected, but at ss_cold (-40 C) the stage
units sit at 0.86 V and the core units at 0.79 V (``signoff sim signoff/snowlark.toml oppoint --corner
ss_cold``, schematic), inside the fitted range. The low-VCE figures are the model's extrapolation and
must be confirmed by measurement, as the dissertation found for its own saturated LNA (section 4.4).

Operating points
----------------

Made by ``make r5`` (``signoff sim signoff/snowlark.toml oppoint`` at each corner, schematic). VBC is
positive when the base-collector junction is forward. Replica figures are taken with that replica
selected and test_out held at vcc.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 VCE / VBC (V)
     - stage 2 VCE / VBC (V)
     - replica 1 VCE / VBC (V)
     - replica 2 VCE / VBC (V)
     - stage 1 / stage 2 current (mA)
   * - tt
     - 0.383 / 0.413
     - 0.378 / 0.426
     - 0.386 / 0.410
     - 0.380 / 0.423
     - 2.41 / 3.01
   * - ss_hot
     - 0.305 / 0.410
     - 0.298 / 0.426
     - 0.307 / 0.408
     - 0.300 / 0.424
     - 2.76 / 3.44
   * - ff_cold
     - 0.556 / 0.293
     - 0.551 / 0.304
     - 0.559 / 0.290
     - 0.554 / 0.301
     - 2.11 / 2.64
   * - ss_cold
     - 0.361 / 0.496
     - 0.357 / 0.506
     - 0.363 / 0.494
     - 0.358 / 0.504
     - 1.71 / 2.13
   * - ff_hot
     - 0.292 / 0.412
     - 0.283 / 0.430
     - 0.296 / 0.407
     - 0.288 / 0.424
     - 3.55 / 4.43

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

Bases driven before the collector rail
   With an ideal PTAT current in place of the bias block (a stand-in used before the block existed),
   the amplifier showed a 10 GHz limit cycle of about 0.7 mV at the collectors while vcc ramped through
   its first 0.15 V with the bases already biased. Small-signal K at vcc 0.05 V is above 300, so this is
   a large-signal effect of deep saturation. With the real bias block the core starts only once vbias
   passes about 2.1 V, and no such ringing was seen when both rails ramp together. A vbias that arrives
   long before vcc has not been simulated with the real block yet, and this remains open.

Function testbench over its point budget
   With 2.5 ps points in its PWL bursts the function testbench took 24,811 time points, because ngspice
   takes about four steps for each PWL segment at 10 GHz. The bursts now have 5 ps points, and the run
   takes 14,619 points and 97 s of CPU (``make r6``). The gain it reads moved by 0.05 dB.

S11 over the corners
--------------------

S11 meets -7 dB at tt (-8.94 dB), ss_cold and ff_hot but reaches -5.69 dB at ff_cold and -5.88 dB at
ss_hot (``signoff run``, schematic). The input match of stage 1 is a series resonance of Lg, Cin and the
base, whose real part depends on the Miller feedback and so on the stage gain, and the caps move by
10% at bcs and wcs. Two attempts are recorded so far. Re-tuning Lg from 1.8 to 2.0 nH and Le from 0.24
to 0.35 nH (with the stage 1 damping at 63 to 82 ohm) traded S11 at tt between -6.2 and -9.3 dB against
S21, and did not bring ff_cold and ss_hot below -7 dB. A base-emitter capacitor for a lower input q made
K negative (see above). The row stays open for corner closure.

Bias block layout
-----------------

The bias block is drawn from the kit's SG13_dev PCells by a klayout.db script, run from the project's
root as ``klayout -zz -r layout/bias_draft.py`` with KLAYOUT_PATH set to the kit's klayout folder. It
writes build/gds/bias.gds. Every count and size of cells/bias.sp is a constant at the top of the script,
and each group is drawn by its own function, so a change to the circuit changes a constant rather than
the drawing.

Floorplan
   A channel of Metal4 tracks, one for each net, runs across the block, and every terminal reaches its
   track by a straight Metal3 run. Above the channel sit the start-up group at the left end, the mirror
   row and the two decoupling capacitors. Below it sit the PTAT core with its rppd pair, the nMOS
   cascodes with the cascode-gate branch, and the two references. The four plates of the reference
   loop capacitors form a row under everything else, and their straps rise to the channel on Metal5
   and TopMetal1, which nothing below the channel uses.

Start-up
   The start-up devices sit apart at the left end. The pMOS diode and the pull device have n-wells of
   their own, tied to vbias and to start_top, as their bulks are in the netlist.

PTAT core
   The 36 npn13G2 units form a 6 by 6 array at a pitch of 6.7 by 7.5 um. The four small units sit at
   the corners of the inner 4 by 4 square, so both groups have their centroid at the array's centre. A
   ring of 28 dummies, with collector, base and emitter on gnd, surrounds the array, and substrate ties
   run above and below it. Each row carries base and col2 in Metal2 and emit2 and gnd in Metal3.

Mirror row
   Each column holds one mirror device (w=8u l=4u) above its cascode (w=8u l=1u) at a pitch of 7 um. The
   core mirror sits in the middle in the order left, right, right, left. The output units stand in
   pairs mirrored about the core, stage 1 and stage 2 interleaved, and an odd unit of either output goes
   into the middle of the core, so both centroids lie within half a pitch of the row's centre. A dummy
   column at each end has every terminal on vbias, so every output unit has a column of the same kind on
   both sides. The cascode-gate diode sits beyond the right dummy.

References
   Each reference is a stage unit, one npn13G2 (Nx=1) with its ballast string directly under the
   emitter at the stage's spacing, beside its nMOS cascode, its follower and its sink npn13G2. The
   ballast uses the stage's own segments (w=4u, l=2.76u for stage 1 and l=2.14u for stage 2), stacked
   head to head in columns of six. The base feed runs from the base pin along x in one stack of
   segments. Its segments (w=0.5u, l=49.1u and l=40.5u) are longer than the stages' base resistors
   (l=9.6u and l=3.8u), so the two match in sheet resistance but not in their end resistance.

.. list-table:: Bias block ports (text labels on the metal's label layer)
   :header-rows: 1

   * - port
     - layer
   * - vbias
     - Metal2, the mirror row's source line
   * - bias1, bias2
     - Metal1, the last head of each base feed
   * - gnd
     - Metal1, the PTAT core's lower substrate tie

The block measures 255.4 by 210.6 um (53,781 um2), and its wiring adds 955 fF in all (figures
bias.area_um2 and bias.wiring_fF of ``signoff run signoff/bias_draft.toml``, extracted layout). The
capacitors take 17,500 um2 of it. The main nets carry the following wiring capacitance, from ``signoff
extract signoff/bias_draft.toml bias`` followed by ``python3 scripts/net_capacitance.py
build/extracted/bias.spice base pgate bias1 bias2 ref1_top ref2_top`` (extracted layout). The rest of each
total is coupling to other nets.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to gnd (fF)
   * - base
     - 116.6
     - 76.4
   * - pgate
     - 93.6
     - 4.9
   * - bias1
     - 40.7
     - 23.8
   * - bias2
     - 38.1
     - 24.7
   * - ref1_top
     - 102.0
     - 43.9
   * - ref2_top
     - 102.9
     - 51.5

The row of signoff/bias_draft.toml holds the spread of either stage current over vbias 3.0 to 3.6 V,
with the extracted block loaded by both stages, to 2%. The worst is 0.47% at ff_cold (``signoff run
signoff/bias_draft.toml``, extracted). At vbias 3.3 V the stage currents are 2.43 and 3.04 mA at tt,
2.91 and 3.62 mA at ss_hot and 2.10 and 2.63 mA at ff_cold (``signoff sim signoff/bias_draft.toml
bias_spread --corner CORNER``, extracted). The schematic gives the same figures to the printed digits,
because the extraction holds capacitance only and the row is a dc one.

Mirror row implants
   The first mirror row failed DRC with 33 pSD.b and 64 TGO.f errors, because the pSD and ThickGateOx
   that each PCell draws around its own device left a 0.2 um gap between a mirror device and its cascode
   and a narrow sliver between neighbouring columns. One pSD and one ThickGateOx rectangle now cover the
   whole row.

Reference loop capacitors over the MIM area limit
   Each 10 pF reference loop capacitor (cap_cmim w=82u l=82u) failed DRC with MIM.g, which allows at most
   5625 um2 for one MIM device. Each is drawn as two 58 um plates in parallel (10.09 pF against 10.09 pF),
   which LVS merges into one device. The netlist should follow with two plates.
