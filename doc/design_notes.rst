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
devices into one reference unit per stage. A reference unit is one npn13G2 (Nx = 1) that runs at 1/k of
a stage unit's current (k = 4 in stage 1 and 5 in stage 2, 30 uA from three 10 uA mirror units in
both). Its ballast is k stage ballasts plus k VT ln(k) / I_unit, and its base feed is k times 20 of the
stage's base resistors, so its base sits at the stage unit's base voltage and the stage copies it
20 k to 1. Because I_unit is VT ln 8 over the PTAT resistor, the added ballast is a fixed fraction of
that resistor (0.444 in stage 1, 0.516 in stage 2) and is drawn from the stage's own ballast segments
(29 segments of w = 4 um, l = 2.14 um in stage 2). The formula omits the npn13G2's internal emitter
resistance, its ideality and ikf, and left stage 1 2% low, so its ballast was set by simulation to 22
segments of w = 4 um, l = 2.76 um and a half segment (two in parallel). An hv nMOS cascode gated by
ngate holds the reference collector near 0.65 V, and an hv nMOS source follower from vbias drives the
bias line, so the base currents of the 20 stage units come from vbias and not from the reference
current. The follower is loaded by a small-side core device of Nx = 3 (15 uA), each bias line is
decoupled by 2 pF, and 10.09 pF of cap_cmim (two 58 um plates) at the follower gate sets the dominant
pole of the reference loop (see Reference loop stability). The base feed of a reference unit is drawn
from the stage's own base resistors (80 of w = 0.5 um, l = 9.6 um in stage 1 and 100 of w = 0.5 um,
l = 3.8 um in stage 2), so it matches them by construction. gm = IC / VT therefore follows a current
that is proportional to absolute temperature and divided by an rppd value, and stays flat from -40 to
125 C. Each replica is two units inside its stage's row at half a unit's current, with their bases
fed through 20 base-resistor units in series and their emitters through their own ballast strings and
an sg13_lv switch (see Replica and test pin).

Unit currents are 120 uA in stage 1 and 150 uA in stage 2 at 27 C. At 80 and 100 uA (the first plan)
fT at VCE 0.4 V is near 75 GHz and the gain at ss_hot fell to 8 dB, so the currents were raised. fT is
then about 110 GHz. On the present circuit the stages draw 2.45 and 3.04 mA at tt (Operating points).

Stage-current spread
--------------------

Both stages copy one PTAT current, so core mismatch moves both gains together. The core is built from
4 small units against 32 large ones, because one small unit alone would give the PTAT current a sigma
near 5%. Each reference unit is one npn13G2, whose 10% area sigma moves its base voltage by VT times
0.1 (2.6 mV), about 2.2% of a stage current against a unit's VT plus its 94 mV ballast drop. Larger
mirror devices left the spread unchanged, because the reference npn13G2 dominates, and a reference of
two npn13G2 has not been tried.

The test pin reads a replica of two half-current units against its stage of 20 (see Replica and test
pin), so the error is set by the replica's own area mismatch against the averaged stage. The budget
below gives the sigma of each stage's error at tt with mismatch on one group of devices at a time
(``make testpin-budget``, 30 samples a group, schematic). The rows add in quadrature to 1.48% and 1.35%,
against 1.37% and 1.41% from all devices together on the extracted core (``make r3``).

.. list-table::
   :header-rows: 1

   * - source
     - stage 1 sigma (%)
     - stage 2 sigma (%)
   * - replica npn13G2 area
     - 1.35
     - 1.09
   * - stage npn13G2 area
     - 0.36
     - 0.66
   * - ballast, compensation and base-feed rppd, stage and replica
     - 0.11
     - 0.11
   * - replica switch
     - 0.00
     - 0.00
   * - bias block (a common shift of replica and stage)
     - 0.47
     - 0.45

The systematic part, the error without mismatch, lies between -0.79% and +0.36% over the five corners
(``signoff sim signoff/snowlark.toml testpin --corner C --samples 0``, extracted). It is largest at
ff_cold (-0.54% and -0.79%) and includes the base-current drop. The replica's base feed carries one unit's base
current through 20 base-feed segments, as the stage's feed carries 20 units' current through one, so
the drops match at any beta, and the error at ss_hot, where beta is lowest, is +0.17% and +0.36%. The
kit draws npn13G2 mismatch as area alone, so beta mismatch is not modelled apart from it.

Over 300 samples the worst error is 4.73% at tt and 4.25% at ss_hot, with no sample beyond 8% and
none failed (``make r3``, extracted). The worst of 30 samples at each corner is in the test_pin row of
``make test``.

Model limits
------------

The npn13G2 model is fitted for VCE from 0.4 to 2.0 V and VBE from 0.65 to 0.96 V. Every figure at vcc
0.45 V (ss_hot, ss_cold, ff_hot) uses the model below its fitted VCE, since the stages sit at 0.29 to
0.36 V there, and so does tt, where they sit at 0.38 V (Operating points). Only ff_cold (vcc 0.65 V)
keeps the stages inside the fitted VCE range. A cold VBE above 0.96 V was expected, but at ss_cold
(-40 C) the stage units sat at 0.86 V and the core units at 0.79 V on an earlier circuit, before the emitter
returns and the RF pins (``signoff sim signoff/snowlark.toml oppoint --corner ss_cold``, schematic),
inside the fitted range. The VBE figures were not made again on the present circuit. The low-VCE
figures are the model's extrapolation and must be confirmed by measurement, as the dissertation found
for its own saturated LNA (section 4.4).

Operating points
----------------

Made by ``make r5`` (``signoff sim signoff/snowlark.toml oppoint`` at each corner, extracted core,
recorded in doc/records/r5_operating_points.rst). VBC is positive when the base-collector junction is
forward. Replica figures are taken with that replica selected and test_out held at vcc.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 VCE / VBC (V)
     - stage 2 VCE / VBC (V)
     - replica 1 VCE / VBC (V)
     - replica 2 VCE / VBC (V)
     - stage 1 / stage 2 current (mA)
   * - tt
     - 0.382 / 0.415
     - 0.381 / 0.423
     - 0.381 / 0.396
     - 0.384 / 0.399
     - 2.45 / 3.04
   * - ss_hot
     - 0.297 / 0.420
     - 0.297 / 0.429
     - 0.292 / 0.397
     - 0.297 / 0.400
     - 2.92 / 3.60
   * - ff_cold
     - 0.556 / 0.294
     - 0.554 / 0.301
     - 0.557 / 0.277
     - 0.559 / 0.280
     - 2.13 / 2.65
   * - ss_cold
     - 0.360 / 0.497
     - 0.360 / 0.502
     - 0.359 / 0.483
     - 0.361 / 0.485
     - 1.73 / 2.13
   * - ff_hot
     - 0.289 / 0.415
     - 0.287 / 0.426
     - 0.288 / 0.388
     - 0.293 / 0.393
     - 3.61 / 4.49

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
   corners. It made K negative and the noise figure 5 dB at tt, and it was dropped. A 40 fF
   base-emitter shunt (xcex) is now part of the input match, with stage 1's tank designed for
   stability (RF pins).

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

Start-up latch with a second dc state
   The latch that followed kept a dc solution with the core off, so every testbench started from a
   nodeset on the latch. It was replaced by the start-up path described under Start-up, which has no
   such state.

Start-up sense referred to ground
   With the sense device returned to ground, a 1 us ramp at tt left the core off for the whole power
   testbench, because ngate floated to 0.67 V on the ramp's coupling and held kick at 7 mV. The sense
   device now returns to base, so it conducts only at the running ngate.

Start-up path too weak at -40 C
   With two pmos diodes in the pull path the core started late at ss, -40 C and 3.0 V, and the start-up
   row read 3.57 us (``signoff sim signoff/snowlark.toml startup --corner ss_hot``, schematic). One
   diode and a pull device of l = 20 um start it in time with a standing current under 0.3 uA.

Start-up transient stopped at -40 C
   With the kick device on pgate, the 1 ms ramp at ss_cold stopped with "timestep too small" as the
   core came on, since kick held pgate at base and every mirror device then conducted hard as soon as
   the cascodes turned on. The kick device now pulls the cascode gate pcasc, whose diode (w = 2 um,
   l = 4 um) limits the start-up current. The 1 ms ramp also needs time steps of at most 0.2 us, and
   the brown-out testbench uses trapezoidal integration, with which the restart runs through (see Slow
   ramp stopped on the extracted core for the ramp testbench).

Reference starved by the stage base currents
   The first 30 uA reference units took the stage's base current (20 units at 1/beta) from their own
   mirror current, and the stage currents fell by 10 to 22% (-22% at ss_hot, where beta is lowest).
   The earlier 120 and 150 uA reference units lost the same current, but as 20/beta of the unit current,
   about 2% at tt and 5% at ss_hot. The bias line is now driven by a source follower from vbias.

Reference loop oscillation
   The buffered reference oscillated near 0.7 MHz, with bias1 between 0.84 and 1.26 V
   (block testbench at tt), because the loop through the follower, the 400 kohm base feed and the
   reference collector had no dominant pole. A 10 pF cap_cmim at the follower gate gives one, against
   0.19 mS of degenerated reference gm, and the bias lines settle without ringing.

Reference loop margin at ff_cold
   With one 5 uA follower load and 3 pF on each bias line, bias1 overshot by 0.178 of its first dip at
   ff_cold after a 2 uA load step (``signoff sim signoff/snowlark.toml refloop --corner ff_cold``,
   extracted stages, schematic bias block), and a testbench-only ac loop gain gave 47 degrees of phase
   margin. The follower's gm against the bias-line capacitance is the loop's second pole and is lowest
   at ff_cold. Three attempts were simulated at ff_cold. 2 pF of decoupling alone gave 0.131 and 53
   degrees, three 5 uA loads alone 0.148, and both together 0.077 and 60 degrees. The block now has 2 pF
   and a 15 uA load (one Nx = 3 device, see below).

Follower load of three devices
   Three Nx = 1 load devices per bias line left the operating point at ss_cold without a solution
   (``signoff sim signoff/snowlark.toml oppoint --corner ss_cold --schematic``), while one Nx = 3 device
   converges and carries the same current.

Kick clamp
   Two diode-connected sg13_hv_nmos in series from kick to base (w = 1 um, l = 2 um) were added to hold
   kick near 2 V while the core is off. They left the operating point without a solution in 2 of 30
   mismatch samples at tt (``signoff sim signoff/snowlark.toml oppoint --corner tt --samples 30
   --schematic``), returned to ground they failed at ss_cold, and with l = 5 um in 1 of 30 samples. The
   clamp was removed. The same run without it still fails in 2 of 30 samples (8 and 14) with "timestep
   too small" in the transient operating point, so the clamp was not the only cause, and the
   operating point of the whole circuit with schematic stages is not yet robust under mismatch. Without it, a 100 ns step of vbias to 3.6 V raises kick to at most 2.17 V above
   base (ss, -40 C) and 1.83 V (ff, 125 C) before the core starts (block testbench bias_step, run with
   three Nx = 1 follower loads), so the pull and sense devices stay under 3 V. Kick rises toward
   vbias only while the core is held off, which the start-up path has no dc state for.

Reference ballast from the ideal formula
   The ballast of k stage ballasts plus k VT ln(k) / I_unit omits the npn13G2's internal emitter
   resistance, its ideality and ikf. At tt stage 1 ran 2.0% low against its intended current and
   stage 2 0.05% high (``signoff sim signoff/snowlark.toml coreop --corner tt``). A half segment (two
   segments in parallel) added to stage 1 gives 1.001 and left stage 2 as it was. Removing a half
   segment had moved stage 1 the wrong way, to 0.959.

Slow ramp stopped on the extracted core
   With trapezoidal integration and time steps of at most 0.2 us, the 1 ms ramp at ss_cold on the
   extracted core stopped with "timestep too small" at 0.71 ms in a stage 1 unit, as the core came on,
   although the schematic had run through. Two changes were simulated at ss_cold and ff_hot (``signoff
   sim signoff/snowlark.toml ramp --corner C`` in copies of the project, extracted): steps of at most
   0.1 us with trap gave 0 us at both corners (220 s and 141 s), and gear integration of order 2 with
   0.2 us steps gave 0 us at both (146 s and 76 s). A larger iteration limit alone (itl4 = 100) stopped
   at the same point. The ramp testbench now uses gear, and the brown-out testbench keeps trap.

MIM plate above the kit's area limit
   The 10 pF gate capacitor was one 82 um plate, above the kit's 5625 um2 per MIM device. It is two
   58 um plates in parallel (10.09 pF).

Start-up
--------

The start-up path has no dc state with the core off. With ngate at ground, a pmos diode
(w = 1 um, l = 2 um) and a pull device gated by ngate (w = 1 um, l = 20 um), both in their own wells,
raise kick, and the kick device (w = 1 um, l = 5 um) draws current from the cascode-gate diode into
base. Any current into base grows, because at low current the 32 large core units carry eight times
the current of the 4 small ones. Once the core runs, ngate sits a VBE and a VGS above ground (1.67 V
at ff_hot to 1.93 V at ss_cold), the pull device is nearly off, and the sense device (w = 4 um,
l = 1 um, from kick to base) holds kick at base. The current left in the pull path flows into base and
is largest at ff, 125 C and 3.6 V. The weakest start is at ss, -40 C and 3.0 V, where the diode and the
pull need most of the rail before kick reaches a threshold above base.

No testbench uses a nodeset. The start-up figures below are from the schematic.

.. list-table::
   :header-rows: 1

   * - check
     - result
     - run
   * - operating point, lower stage current against 20 units of the intended PTAT share
     - 0.983 (ss_cold) to 1.022 (ff_hot)
     - ``signoff sim signoff/snowlark.toml coreop --corner C``, each corner
   * - 10 us ramp of both rails, settling after the ramp
     - 0.40 us at ss, -40 C, 3.0 V, 0 us at every other combination
     - ``signoff sim signoff/snowlark.toml startup --corner C`` for tt, ss_hot and ff_cold
   * - 1 ms ramp of both rails, settling after the ramp
     - 0 us at ss_cold and ff_hot, schematic and extracted
     - ``signoff sim signoff/snowlark.toml ramp --corner C``
   * - vbias brown-out to 1.5, 0.8 and 0 V for 30 us, settling after the 1 us rising edge
     - 0, 1.47 and 1.29 us at ss_cold, 0, 0 and 0.36 us at ff_hot, 0, 0.89 and 0.72 us at tt
     - ``signoff sim signoff/snowlark.toml brownout --corner C --at dip=1.5,0.8,0``
   * - pull-path current with the core running, vbias 3.0 to 3.6 V
     - 20 nA (ss, -40 C) to 291 nA (ff, 125 C), largest at 3.6 V
     - ``make r2`` (block testbench, both stages as the load)

On the extracted core the clean-clone run of ``make test`` gave a longest settling of 0.81 us after
the 10 us ramp (ss, -40 C, 3.0 V), 0 us after the 1 ms ramp, and 1.91 us after the brown-out to 0 V at
ss_cold, 1.04 us to 0.8 V and 0 us to 1.5 V. The brown-out to 0 V at ss_cold is therefore the row
with the least margin on the extracted core, and the brown-out to 0.8 V at ss_cold on the schematic. During a dip the bias lines hold
their charge while the core stops, and the core restarts on the rising edge.

The model limits of the hv devices are measured by the block testbenches of ``make r2``, because
ngspice's safe-operating-area check (``.option warn=1``) reports nothing for the OSDI MOS models. Over
vbias 3.0 to 3.6 V at every process and temperature the largest VGS is 1.74 V, VGD 1.79 V and VDS
2.75 V, against the 3.0 V limits. VDS peaks in the follower, which spans vbias to the bias line.
During a 10 us ramp of vbias the peaks are higher, VGS 1.84 V, VGD 2.80 V and VDS 2.95 V at ss,
-40 C and 3.6 V, so the start-up transient leaves only 50 mV of VDS margin. VSB
now stays below 0.94 V, because the start-up diode and pull device sit in their own wells, but VDB
exceeds the model's 1.6 V in two groups of devices. It reaches 3.6 V at every pmos whose drain is near
ground, and at the nmos devices whose drain is high above their grounded body: the two followers
(drain on vbias), the cascode-gate nmos, the core cascode and the two reference cascodes (drains at
2 to 2.8 V). This is not met, and it is held against the process's junction breakdown of 12 V. The largest npn13G2 VCE in the
block is 0.94 V (the follower loads at ss, -40 C).

A 100 ns step of vbias from 0 to 3.6 V (block testbench bias_step with three Nx = 1 follower loads, run
in a folder with the corner file that ``make r2`` writes) is harsher than any ramp. Before the 10.09 pF
gate node charges, the followers see VGD and VDS of
3.60 V, the output mirror cascodes VDS of 3.55 V and VGD of 3.36 V, the core cascode VDS of 3.28 V and
the kick device VGD of 3.11 V (ss, -40 C), each for under 1 us. These are above the model's 3.0 V and
below the process's drain breakdown of 5 V. The core settles 1.35 us after the step at ss, -40 C and
0.60 us at ff, 125 C.

Bases driven before the collector rail
   With an ideal PTAT current in place of the bias block (a stand-in used before the block existed),
   the amplifier showed a 10 GHz limit cycle of about 0.7 mV at the collectors while vcc ramped through
   its first 0.15 V with the bases already biased. Small-signal K at vcc 0.05 V is above 300, so this is
   a large-signal effect of deep saturation. With the real bias block and vbias up, vcc at 0.05, 0.1,
   0.15, 0.2 and 0.3 V gives a lowest K of 3.78 (ff_cold, 0.3 V), a highest \|delta\| of 0.990 (ff_cold,
   0.05 V) and no interstage encirclement at ss_hot and ff_cold (``signoff sim signoff/snowlark.toml sp
   --corner C --at vdd=V``, schematic, test mux off). A large-signal transient with vbias up long
   before vcc has not been run.

Reference loop stability
------------------------

Each reference unit is a loop: the follower drives the bias line, the base feed carries it to the
reference npn13G2, whose collector current through the ngate cascode is compared with three mirror
units at the follower gate (ref1_top, ref2_top). The gate node is a high-impedance node with 10.09 pF,
which gives the dominant pole near 1 kHz. The loop crosses unity near gm / (2 pi C) of the degenerated
reference (1.1 to 2.6 MHz). The second pole is the follower's gm against the 2 pF bias-line
decoupling and the stage bases, and it is lowest at ff_cold, where the follower carries least current.

The project row reference_loop draws 2 uA more from bias1 (at 2 us) and from bias2 (at 22 us) through
10 Mohm with 10 ns edges and takes, for each line, the overshoot above the settled level against the
first dip. For a dominant pole and a second pole, 45 degrees of phase margin gives a ratio of 0.23,
and the limit of 0.2 holds about 47 degrees. A testbench-only ac loop gain, broken at the follower gate
with 1 GH and 1 F in a copy of the netlist, gave 47.2 degrees where the row read 0.186 and 59.6 degrees
where it read 0.077 (ff_cold), which confirms the relation.

.. list-table::
   :header-rows: 1

   * - corner
     - ring ratio, worse line
     - phase margin, bias1 / bias2 (degrees)
     - unity-gain frequency, bias1 (MHz)
   * - tt
     - 0.010
     - 68.0 / 73.6
     - 1.89
   * - ss_hot
     - 0 (no overshoot)
     - 77.7 / 81.7
     - 1.15
   * - ff_cold
     - 0.072
     - 60.1 / 66.7
     - 2.65
   * - ss_cold
     - 0.007
     - 68.3 / 73.2
     - 1.59
   * - ff_hot
     - 0.021
     - 66.2 / 72.8
     - 2.28

The ring ratio is from ``signoff sim signoff/snowlark.toml refloop --corner C`` (extracted stages,
schematic bias block). The phase margins are from the testbench-only ac loop gain at the same corners
and are not a sign-off figure.

Power
-----

Power with the test mux off is 3.23 mW at tt (``make characteristics``, recorded in
doc/records/characteristics.rst, extracted core).

.. list-table::
   :header-rows: 1

   * - rail
     - power (mW)
     - use
   * - vcc
     - 2.746
     - both stages, 2.45 and 3.04 mA (Operating points)
   * - vbias
     - 0.484
     - PTAT core, cascode bias, two 30 uA reference units, followers and their 15 uA loads
   * - vdig
     - 0.0000075
     - select leakage
   * - total
     - 3.230
     -

The bias block first had 120 and 150 uA reference units, which took 1.08 mW from vbias. On that
circuit, before the emitter returns and the RF pins, scaling them to 30 uA moved the stage currents by
less than 1.4% at tt, ss_cold, ff_cold and ff_hot. At ss_hot they rose by 5.4% (stage 1) and 5.0%
(stage 2), because the follower removed the base-current loss that the earlier units had there
(``signoff sim signoff/snowlark.toml oppoint --corner C``, schematic). At ss_hot S21 rose from 11.62 to
11.87 dB, S11 moved from -5.88 to -5.79 dB and the noise figure from 4.06 to 4.04 dB. On the present
circuit the lowest VCE is 0.287 V at ff_hot (Operating points) against the 0.28 V headroom row.

Function testbench over its point budget
   With 2.5 ps points in its PWL bursts the function testbench took 24,811 time points, because ngspice
   takes about four steps for each PWL segment at 10 GHz. The bursts now have 5 ps points, and the run
   takes 14,619 points and 97 s of CPU (``make r6``). The gain it reads moved by 0.05 dB.

Input match and degeneration
----------------------------

Stage 1 is matched by a series resonance of Cin, Lg, the base stopper and the device's input, with Le
setting the real part. The first circuit returned each unit's ballast string to gnd and took Le into
the bypass branch only, so at 10 GHz the 20 strings (39 ohm in parallel) stood across Le. The emitter
then showed 4.7 + j12.7 ohm instead of j15 ohm, the input's real part was 24 to 33 ohm over the band
and the corners, and its Q near 5.6, so the narrow dip moved out of the band at ff_cold and ss_hot. The
strings now run from the emitters to the emit pin, bypassed there by 20 pF, and Le carries the stage's
DC current to gnd, as the plan's block diagram shows. With the first cut's match the real part rose to
33 to 51 ohm and S11 at tt from -8.9 to -13.8 dB, and after retuning the match stayed below -10 dB at
every corner until the RF pins were built (see RF pins for the present match). The 20 pF keeps the
strings' corner near 0.2 GHz, so Le alone degenerates the stage in the band. Replica 1 carries 20 times
Le's DC resistance in its emitter, because Le now carries the stage's current (see Replica and test
pin). Le's 0.15 nH (0.187 nH before the RF pins) is the whole inductance of stage 1's emitter return to
gnd. 27.3 pH of it is the drawn return (lret1, see Return inductance under Layout), so the lumped
inductor is 0.15 nH less 27.3 pH, 0.123 nH (cells/snowlark.sp).

S11 was the row left open by the first circuit. Its three recorded attempts are: Lg and Le re-tuned
(first circuit, failed at ff_cold and ss_hot), a base-emitter capacitor (made K negative), and the
strings returned through Le (met on that circuit).

RF pins
-------

Each RF pin carries the kit's 2 kV ESD pair (cells/rf_esd.sp, drawn as the leaf block rf_esd) and meets
an 80 um TopMetal2 bondpad. The pair is 58 fF at tt from the diode models alone and 86 fF with the
wiring that Magic finds in the drawn block, which the extracted view takes (layout/rf_esd_extracted.sp,
because Magic can't extract the kit's ESD devices). The pad is 43.85 fF to the substrate in series with
36.3 ohm, for a q of 10 at 10 GHz (``make pads``). The testbenches place it at both pins as rf_pad,
scaled by the parameter pad (0, 1, 2). With both in place the input match lost its margin. The
schematic at ff_cold fell to S11 of -5.0 dB with pad 2, because the device's input reactance at 10 GHz
runs from -47 ohm (ss_hot) to -98 ohm (ff_cold) on the schematic, and from -43 to -76 ohm extracted,
where the base bus adds capacitance.

The attempts below were scanned outside the make targets, with a script that rewrote the element
values in copies of the decks that signoff writes (figures from those copies, schematic and extracted
stages, law 0, lret 1):

1. Series match re-tuned (larger Cin, Lg and an optional pin shunt): the best worst-case S11 over both
   views, five corners and pad 0 to 2 was -7.4 to -7.7 dB, with no noise cost.
2. A second resonator at the pin (a 2.9 nH shunt inductor with 0.125 pF to gnd): -11.8 dB in the
   cascade estimate, but the inductor's q of 10 put 5 mS of loss across the 50 ohm source, and the
   noise figure rose to 4.13 dB at tt (extracted). Not kept.
3. A base-emitter shunt on stage 1 with a smaller Le: 120 fF reached -9.2 dB but cost 0.5 dB of noise
   figure (3.62 dB at tt, 4.89 dB at ss_hot, extracted). 40 fF with Le 0.15 nH, Lg 1.5 nH, Cin
   0.93 pF and a 21 fF pin shunt is the committed balance (Lg 1.52 nH after the first clean-clone run, whose schematic S11 was -6.99 dB at ff_cold with pad 2): about -7.2 dB at the worst point in the
   scan (schematic, ff_cold with pad 2 and ss_hot with pad 0), 3.05 dB of noise figure at tt with the
   ESD pair and pad 1 and 2.85 dB without them, 4.2 dB at ss_hot.

Behind the pin's shunt arm (the ESD pair, the pad and the pin shunt, 0.12 to 0.15 pF at pad 1) the
series branch must present 50 / (1 + (w C 50)^2), about 41 to 44 ohm at 10 GHz, not 50 ohm, so Le was cut with the base-emitter shunt in
place rather than raised towards 50 ohm. Both the shunt and the smaller Le lower the real part that
the device presents (about wT Le, divided down by the shunt).

The plan's -9 dB for S11 is therefore not met, and stands in signoff/pending. The specification's -7 dB
holds on both views. A base-emitter capacitor had made K negative in the first circuit, before stage
1's tank was designed for stability; with the tank it holds (Stability).

The pin shunt (xcpin) and the base-emitter shunt (xcex) belong to lna_stage1, and the output shunt
(xcsh) to lna_stage2, which has an rf_out port for it. All three are drawn (Stages under Layout), so
the extracted view simulates them from the layout with their wiring. Up to 2c130b3 they sat at the core
level and the extracted view took them from the schematic. The table compares ``signoff sim -j 2
signoff/snowlark.toml sp noise --corner tt,ss_hot,ff_cold --samples 0`` on the extracted core with the
shunts drawn against the same command on 2c130b3 (pad 1, law 0, lret 1, test mux off). The schematic
figures of the same command on signoff/snowlark_schematic.toml did not change, because the schematic
holds the same capacitors.

.. list-table::
   :header-rows: 1

   * - figure (extracted)
     - tt, before / drawn
     - ss_hot, before / drawn
     - ff_cold, before / drawn
   * - S21, 9.5 to 10.5 GHz, lowest (dB)
     - 16.78 / 16.71
     - 13.44 / 13.38
     - 17.74 / 17.68
   * - S11, 9.5 to 10.5 GHz, highest (dB)
     - -14.35 / -13.94
     - -9.05 / -8.92
     - -12.41 / -12.75
   * - S22, 9.5 to 10.5 GHz, highest (dB)
     - -16.98 / -16.80
     - -13.74 / -13.55
     - -16.43 / -16.39
   * - Rollett K, lowest
     - 7.09 / 7.19
     - 5.35 / 5.42
     - 7.10 / 7.17
   * - noise figure at 10 GHz (dB)
     - 3.08 / 3.10
     - 4.25 / 4.27
     - 2.45 / 2.45

The straps of the base-emitter shunt raise the wiring on stage 1's base, ahead of the stopper, from
9.6 to 16.8 fF in the extraction of each run (Extracted capacitance). How much of the change in S11 and
noise figure this wiring causes was not separated.

The interstage tank capacitor went from 15 to 13.4 um and Lc2 from 0.66 to 0.58 nH, which moves the
peak of S21 from 9.2 GHz to about 9.5 GHz at tt on the extracted core and 9.8 GHz on the schematic.
Moving it further detuned the input, because stage 1's load reaches the input through the
collector-base capacitance. The band-minimum S21 hardly moved with the peak, since the response is
broad.

Inductors better than specified: qs 2 halves each law's loss (cells/ind_q10.sp). For law 0 that is
the series resistor halved; for laws 1 and 2 it is a ladder fitted at qs 2, since a parallel section's
loss does not scale with its resistor. In ``signoff sim -j 8 signoff/snowlark.toml sp --corner
tt,ff_hot,ff_cold --samples 0`` on the extracted core with the pins built, the lowest K with qs 2 is
1.36 at 1.4 GHz (ff_cold, law 2, lret 0), and between 18 and 26 GHz K is at least 11.7 (ff_hot, law 1,
lret 0, qs 2). The emitter node's mode near 21 to 23 GHz (Le against the bypass plates' capacitance to
the substrate), which had fallen to K of 0.46 with the loss of every inductor halved, no longer sets
the minimum. Which of the new elements damps it (the smaller Le, the base-emitter shunt, or the ESD
pair and pad loading the input) was not separated, and K there was not swept against Le's q alone.
The fixed-r law at qs 2 is not held, since no spiral keeps its q above 20 GHz.

On the bare schematic the same inductors are not held. With law 2, qs 2 and lret 0 the lowest K is
0.53 at 7.6 GHz at ff_hot (law 1 gives 0.55), against 1.69 with lret 1 and 1.36 on the extracted core
at lret 0. Just below the band the input is nearly lossless (\|S11\| 0.98 at 7.5 GHz), because
stage 1's collector load is still inductive there and its Miller feedback cancels most of the real
part that Le gives, and S21 has risen to 17 dB. From qs 1 (K 1.86 there), halving the loss of one
inductor alone gives K of 1.21 (Lg), 1.23 (Lc1), 1.57 (Lc2), 1.76 (Lo) and 1.96 (Le). Every designed remedy that was tried buys K with stage 1's gain, and so
with S21 and noise figure at ss_hot, where the plan's 13 dB with mismatch holds by 0.17 dB and its
4.2 dB noise figure is already missed by 0.05 dB on the extracted core. The attempts were scanned outside the make
targets by rewriting element values in copies of the decks of ``signoff sim -j 4
signoff/snowlark_schematic.toml sp noise --corner tt,ss_hot,ff_cold,ff_hot,ss_cold --samples 0 --at
law=0 --at qs=1 --at lret=1 --at pad=1 --at mux=0``. K is the lowest over tt, ff_hot and ff_cold with
laws 1 and 2, qs 2 and lret 0, S11 the highest over every corner with pad 0 to 2, the rest at the
defaults (schematic):

.. list-table::
   :header-rows: 1

   * - change
     - K
     - S21 at ss_hot
     - S21 spread
     - worst S11
     - noise figure, tt / ss_hot
   * - committed circuit
     - 0.53
     - 15.58 dB
     - 4.48 dB
     - -7.22 dB
     - 2.69 / 3.69 dB
   * - 0.7, 1 and 1.5 ohm in series with Lc1 (between sup1 and its decoupling)
     - 1.01, 1.22, 1.57
     - 15.08, 14.88, 14.55 dB
     - 4.43, 4.41, 4.39 dB
     - -7.53, -7.65, -7.83 dB
     - 2.77 to 2.86 / 3.82 to 3.96 dB
   * - Le 0.17 and 0.18 nH
     - 1.12, 1.33
     - 15.31, 15.18 dB
     - 4.29, 4.20 dB
     - -7.19, -7.10 dB
     - 2.79, 2.85 / 3.79, 3.84 dB
   * - Le 0.165 nH with 0.5 and 0.7 ohm in series with Lc1
     - 1.33, 1.47
     - 15.01, 14.87 dB
     - 4.31, 4.30 dB
     - -7.40, -7.47 dB
     - 2.83, 2.85 / 3.86, 3.90 dB
   * - stage 1 tank damping rsil 15, 9 and 7 um (11.9 um committed)
     - 0.30, 0.88, 1.26
     - 15.96, 15.04, 14.48 dB
     - 4.63, 4.28, 4.11 dB
     - -6.80, -7.59, -7.77 dB
     - 2.60, 2.82, 2.96 / 3.60, 3.83, 3.99 dB
   * - stage 2 tank damping rsil 22 um (30.3 um committed)
     - 0.68
     - 15.28 dB
     - 4.34 dB
     - -7.15 dB
     - 2.69 / 3.70 dB
   * - base-emitter shunt 30, 50 and 60 fF (40 fF committed)
     - 0.20, 0.80, 1.01
     - 15.78, 15.39, 15.19 dB
     - 4.48, 4.46, 4.46 dB
     - -6.51, -7.15, -6.89 dB
     - 2.68, 2.70, 2.72 / 3.66, 3.73, 3.78 dB
   * - base stopper 3.8 ohm (w = 53 um)
     - 0.45
     - 15.64 dB
     - 4.47 dB
     - -7.18 dB
     - 2.62 / 3.61 dB (ss_cold's operating point failed)

The extracted core sits about 2.1 dB below the schematic in S21 at ss_hot, so the remedies that reach
K of 1.2 (0.5 to 0.9 dB of S21 there) would take the extracted worst corner with mismatch from 13.17
to about 12.4 dB and its noise figure from 4.25 to about 4.4 dB. The circuit is kept, and the
schematic's K with inductors better than specified at lret 0 stays in signoff/pending. The same table
is the record for the plan's noise-figure and spread targets. A 30 fF base-emitter shunt gave 4.19 dB
at ss_hot on the extracted core (from the same scan on ``signoff/snowlark.toml``), but K there fell to
1.14 and the schematic's S11 to -6.51 dB. The smaller stopper gains 0.08 dB at ss_hot and loses K. The
spread falls below 4.2 dB only with 1 to 1.7 dB less S21 at every corner. On this circuit the base-emitter
shunt raises K, although it bypasses part of the stopper.

The DC window of each pin is held by the rows rf_pin_window and rf_pin_window_bias at ss_hot and
ff_hot. Their testbench (benches/rf_window.sp) holds one pin at a time at 0, -0.44 and +0.93 V through
a source, with the other pin on 50 ohm, and reads the pin current and both stages' collector currents
and VCE. In ``signoff sim signoff/snowlark.toml rf_window --corner ss_hot,ff_hot --samples 0``
(extracted) and the same command on signoff/snowlark_schematic.toml (schematic), a pin draws
-0.913 uA at -0.44 V at both corners and 1.032 uA (ss_hot) or 1.055 uA (ff_hot) at +0.93 V, on both
views and at both pins. The kit's ESD models carry no process corner, so the low end does not move.
The high end moves with vcc at the diode, which is lower at ff_hot by the larger stage current's drop
across the 0.5 ohm vcc grid. Neither stage current changes by as much as 1e-5 %, and the largest VCE
change is 0.53 uV, which is the diode current through that grid. The ends therefore hold at the
window's 1 uA definition, and the bias does not see the pins.

The testbench turns ngspice's transient fallback off (``optran`` with a zero step), because a failed
operating point would otherwise be replaced silently by a transient state. An operating point that
gmin and source stepping can't reach is tried again from Newton's step, and one that still fails ends
the run with an error. Each run also holds both stage currents within 25% of their PTAT share, so a
core that settled off can't pass as an unchanged one. All 24 operating points of the runs above
converged at the first attempt.

Gain over temperature and process
---------------------------------

``make gain-split`` sweeps temperature and the collector rail at the tt, ss and ff process corners on
the schematic. On the first circuit (``signoff sim signoff/snowlark.toml sp --corner C --samples 0 --at
temp=T --at vdd=V``) band-minimum S21 fell by 2.2 dB from tt to ss at 27 C, by 2.9 to 3.2 dB from -40
to 125 C at every process, and by 0.5 dB from vcc 0.5 to 0.45 V at 125 C, and the peak of S21 moved from
10.1 to 8.9 GHz. gm stays flat over temperature, since the stage current is PTAT. Raising every stage
current by 11% (the PTAT resistor 10% shorter) raised S21 at 125 C by only 0.35 dB, against 0.6 dB at
-40 C, because at 125 C with VCE near 0.3 V the base-collector junction sits further into forward bias
and fT, not gm, sets the gain. A steeper current slope would also take VCE below 0.28 V at ff_hot. The
bias current therefore keeps its PTAT slope.

The tanks' damping resistors are rsil instead of rppd. rsil has a temperature coefficient of
+3100 ppm/K and moves by 14% with the resistor corner, so a tank is loaded less when hot and at wcs,
where the stage has the least gain, and more when cold and at bcs. With the first sizing this moved
the worst corner from 14.0 to 15.3 dB and ff_cold from 21.2 to 19.6 dB on the schematic. The damping
resistors carry no DC (each has its own 5 pF dc block), so they do not enter the test pin.

Stability
---------

With the strings no longer across Le, the input's loss near 3.6 GHz is small, and below the
interstage tank's resonance the collector load is inductive, so the Miller feedback cancels much of the
input's real part. At ff_hot, where rsil loads the tanks least, K fell to 0.66 at 3.6 GHz. It depends on
the supply nodes as well: the two stages couple through their damping resistors, vcc and the grid.
Without a base stopper K at ff_hot was 0.66 with 3.3 ohm feeds on both supply nodes, 0.90 with 5 ohm
on stage 1 only and 1.29 with 5 ohm on both. Stage 1 therefore has a base stopper of about 5 ohm (rppd
w = 40 um, l = 0.5 um) between the base pin and the bases, with the base feed on the device side,
and a 5 ohm supply feed, while stage 2 keeps 3.3 ohm for its VCE. K at ff_hot is then 1.99 on the
schematic and 1.82 over 10 mismatch samples, and the stopper costs 0.3 dB of noise figure at tt.
The row k_supply_feed holds K with the rails fed through 0, 1 and 2 nH, since K depends on the feed.

Stability by design
   The drawn core first held K above 1 only through its simulation. At ff_hot near 4 GHz the input was
   nearly lossless, and the Miller capacitance of stage 1 against an inductive collector load gave its
   input a negative real part. The series loss of the inductor model (q of 4 at 4 GHz) and about
   34 fF of extracted base bus hid it. With the inductors at q held near 10 (law 2 of cells/ind_q10.sp)
   the landed circuit gave K of -0.80 on the extracted core and -1.79 on the schematic at ff_hot, and
   at lret = 0 the schematic reached -0.32 even with the fixed series loss.

   Stage 1's tank became Lc1 of 0.3 nH instead of 0.5 nH, with a 0.34 pF cap_cmim (xct, 15 um square)
   from its collector to gnd that holds the interstage resonance. With the RF pins the tank capacitor
   went to 13.4 um (0.27 pF) and Lg to 1.52 nH (RF pins). Below the band the inductive load, and
   with it the negative resistance that the Miller capacitance reflects to the base, falls by the ratio
   of the inductances. Lg went from 1.42 to 1.62 nH to centre the input match between the schematic and
   the extracted core, since the smaller Lc1 makes the input more capacitive at ff_cold. The damping is
   sized with law 2 and lret = 0, where the input has the least loss and the least degeneration.

   Five designs were tried at ff_hot with law 2, each in a copy of the configuration with one K row,
   through ``signoff sim CONFIG sp noise --corner C --samples 0 --at law=0,1,2``:

   .. list-table::
      :header-rows: 1

      * - change
        - K at ff_hot, law 2
        - cost, or reason for refusal
      * - base stopper 10 ohm (w = 20 um)
        - -1.38 at 3.6 GHz (schematic)
        - 0.3 dB of noise figure at tt
      * - emitter bypass 40 pF (eight plates)
        - -0.08 at 4.4 GHz (schematic)
        - twice the bypass area, and twice the bottom-plate capacitance on emit
      * - 5 ohm rppd in series with the bypass
        - -1.96 at 4.6 GHz (schematic)
        - S11 -6.1 dB at tt
      * - Le of 0.25 and 0.31 nH (degeneration step)
        - 0.57 and 2.15 (schematic); with law 0, 0.83 and 0.03 at ff_cold (extracted)
        - On the extracted core Le resonates near 18 to 20 GHz with the 0.2 pF that the bypass plates put
          from emit to the substrate, so a larger Le raises a second mode there. S21 at tt fell by 1.8 and 3.7 dB.
      * - Lc1 0.4, 0.35, 0.3 nH with 0.13, 0.22, 0.34 pF of tank capacitance
        - 1.73, 3.02, 3.87 (extracted); 0.02 and 1.37 at lret = 0 for 0.35 and 0.3 nH (schematic)
        - 0.28, 0.48 and 0.75 dB of S21 at tt (extracted); 0.3 nH was drawn

   With 0.27 and 0.25 nH the schematic at lret = 0 reached 1.76 and 1.97 at ff_hot, but S11 on the
   schematic at ff_cold went above -7 dB, so 0.3 nH was kept.

   K with each law and return scale is held by the rows k_law_return, delta_law_return and
   loop_law_return in both configurations, at tt, ff_hot and ff_cold with the test mux off, and by the
   locked stability rows with the mux on at the default law. On the circuit of the tank change, before
   the RF pins, the lowest K over the five corners, from ``signoff sim signoff/snowlark.toml sp noise
   --corner tt,ff_hot,ff_cold,ss_hot,ss_cold --samples 0`` with and without --schematic, was as below.
   This table was not made again on the present circuit, whose lowest K at the default law is 5.19
   (ff_hot, extracted, doc/records/characteristics.rst).

   .. list-table::
      :header-rows: 1

      * - law
        - extracted, lret 0 / 1 / 2
        - schematic, lret 0 / 1 / 2
      * - 0, fixed series r
        - 3.25 / 4.10 / 4.93 (ff_hot, 9.8 to 10.7 GHz)
        - 1.94 / 2.78 / 3.54 (ff_hot, 8.9 to 10.1 GHz)
      * - 1, spiral
        - 3.03 (ff_hot) / 3.96 / 4.82 (ss_hot), 8.8 to 9.1 GHz
        - 1.47 / 2.53 (ff_hot) / 3.33 (ss_hot), 7.6 to 8.8 GHz
      * - 2, q held near 10
        - 2.75 / 3.51 / 4.30 (ff_cold, 1.5 GHz)
        - 1.42 / 2.54 (ff_hot) / 3.34 (ss_hot), 7.2 to 8.7 GHz

   The 4 GHz mode was gone in both views. The lowest K lay near the band, where the reverse
   isolation of the two stages sets it, or at 1.5 GHz on the extracted core with law 2.

   Range crossings. ``make crossings`` on the circuit with the RF pins built (main after the shunt
   capacitors were drawn; the schematic's ss_cold point again after the decoder gained en3, whose
   first run failed its operating point in every sp deck) gives the lowest K over the laws, the return
   scales and the pads at each crossing, from the raw output of the record Range crossings (the record
   itself lists the default point of each corner). On the circuit before the RF pins the schematic
   gave 0.66 at the hot crossing of wcs passives and bcs transistors with law 2 and lret 0.

   .. list-table::
      :header-rows: 1

      * - crossing
        - schematic, qs 1 / qs 2
        - extracted, qs 1 / qs 2
      * - wcs passives, bcs transistors, hot
        - 1.45 (law 1) / 0.25 (law 2)
        - 3.02 (law 1) / 1.21 (law 2)
      * - wcs passives, bcs transistors, cold
        - 3.75 (law 1) / 1.82 (law 1)
        - 5.21 / 3.56 (law 1)
      * - bcs passives, wcs transistors, hot
        - 2.77 (law 1) / 1.16 (law 2)
        - 4.57 (law 1) / 2.30 (law 2)
      * - bcs passives, wcs transistors, cold
        - 4.06 (law 2) / 3.07 (law 1)
        - 2.32 (law 2) / 1.90 (law 2)

   Every minimum is at lret 0. With the specified inductors (qs 1) every crossing now holds the plan's
   1.2 on both views. Which of the RF-pin changes raised the hot crossing was not separated.
   With inductors at twice the specified q the bare schematic falls to 0.25 at the hot crossing and
   1.16 at the crossing of bcs passives with wcs transistors when hot, against 1.21 and 2.30 extracted.
   This is the same near-band mode as the schematic's 0.53 at ff_hot (RF pins), and the remedies
   recorded there (a series resistance with Lc1, a larger Le, heavier tank damping) were scanned at
   ff_hot only, not at the crossings. It stays in signoff/pending (hot_crossing_k). Two decks of the
   schematic's record failed their operating point (oppoint at the hot wcs crossing, testpin at the hot
   bcs crossing) and stand in the record as failed.

   The cost of the tank change, from the runs of the law table above (law 0, lret = 1, before the RF
   pins), against the circuit before the change with its return elements (extracted at tt only, from
   ``signoff sim ... sp noise --corner tt --at lret=0,1,2``):

   .. list-table::
      :header-rows: 1

      * - figure
        - extracted, tt before / after
        - extracted, worst corner after
        - schematic, worst corner after
      * - S21, band minimum
        - 17.56 / 16.43 dB
        - 13.12 dB (ss_hot)
        - 15.31 dB (ss_hot)
      * - S11, band maximum
        - -15.95 / -13.83 dB
        - -8.92 dB (ss_hot)
        - -7.33 dB (ff_cold)
      * - noise figure, 10 GHz
        - 2.73 / 2.92 dB
        - 4.09 dB (ss_hot)
        - 3.56 dB (ss_hot)

   On that circuit S11 missed the plan's -9 dB at ss_hot on the extracted core by 0.08 dB, S21 at
   ss_hot kept 0.12 dB over 13 dB before mismatch, and the noise figure met 3.0 dB at tt and 4.2 dB at
   the worst corner. On the present circuit (``make characteristics``, extracted) the band minimum of
   S21 is 16.71 dB at tt and 13.38 dB at ss_hot, the band maximum of S11 -13.94 dB at tt and -8.92 dB
   at ss_hot, and the noise figure 3.10 dB at tt and 4.27 dB at ss_hot. S11 still misses -9 dB at
   ss_hot by 0.08 dB, S21 keeps 0.38 dB over 13 dB there before mismatch, and the noise figure now
   misses 3.0 dB at tt and 4.2 dB at ss_hot (RF pins).

Operating point
   Cause. An npn13G2 with the kit's self-heating can return nan to ngspice's temperature limiting
   function near zero bias: one unit at VCE 0.5 V (op, hbt_typ, 27 C) prints the message at VBE 0,
   0.05 V and -0.1 V and not at 0.1 V or above. With floating-point traps on, ngspice stopped there in
   a power with exponent 0.5 of -0.53, a negative base, inside the self-heating model's evaluation.
   The limiting function replaces the first nan of an ngspice process with zero and prints its message
   once; any later nan passes into the solution, every node turns nan, and each fallback that follows
   (gmin stepping, source stepping, the transient operating point) ends in "timestep too small". Nearly
   every deck of this circuit meets one nan on its way to the operating point; a run fails when it meets
   a second. Whether it does depends on the path of the iterations, so it moves with sub-ohm changes of
   the DC path, but a given deck with given options fails or converges every time (the mux testbench at
   ss_hot, schematic, failed three runs of three). The earlier note that five failed decks converged
   when rerun by hand does not hold: the op-only copy of sp at ff_hot with stage 1 selected, run with the
   configuration's options, failed again; the earlier hand runs are not recorded well enough to say what
   differed.

   Runs. Each deck of the clean-clone run of 7fcd9f8 (687 whole-circuit decks of both configurations)
   was copied with every analysis replaced by ``op``, keeping its parameter changes and resets, and run
   under each path. Failures out of 687:

   - gmin stepping first (``noopiter``) with the nodesets of that commit: 5 in that CI run (sp at ff_hot
     with stage 1 selected at four grid inductances, oppoint at ff_hot) and 3 others in the run before;
   - Newton's step first with those nodesets: 5 (three start-ups from dead rails, test-pin sample 17 at
     ss_cold, the supply step at ff_hot);
   - Newton first, no nodesets, 200 iterations: 6 (three start-ups from dead rails, the schematic sp
     testbench at tt with the spiral loss law at each return scale); with ``noopiter`` in the dead-rail
     testbenches only, the clean-clone CI run of 89674a6 lost exactly those three sp decks;
   - gmin stepping first, no nodesets: 1 (test-pin sample 30 at ff_hot with stage 1 selected, in either
     order of the two select states);
   - the same with 1e-11 gmin, or Newton first with 1e-11 gmin: 2 each in the first 474 (noise at ff_hot
     and mux at tt, schematic), stopped there;
   - Newton first with 1e-13 gmin and the nodesets: 1 in the first 150, and eight sp decks at ff_hot
     still iterating after six minutes, stopped there;
   - the transient operating point alone (10 ns steps to 10 us): 8 of the first 201 with the nodesets,
     2 of the first 59 without;
   - the fixed gmin ladder (``gminsteps=6``): the brownout decks took over four minutes each, stopped.

   A 1 Gohm bleed from each replica's emitter node to gnd let 6 of 8 failing decks converge, and turning
   off self-heating (``selft=0``) in either stage's amplifier units, in stage 1's replica or in the bias
   block let the failing mux deck converge (in stage 2's replica it did not). Neither was kept: the
   bleed cannot be drawn, and an extracted netlist has no selft.

   Fix. Both whole-circuit configurations start at gmin stepping (``noopiter``) without nodesets, and
   the extracted test-pin testbench, whose sample 30 at ff_hot converges by Newton's step and not by gmin stepping, sets
   ``noopiter=0`` and 200 iterations in its own deck. In the op-only runs every deck converged under the
   path that its testbench now takes. The coreop testbench still proves that the bias core finds its
   conducting state without help. The choice rests on these runs and not on a proof: a change of the
   netlist can bring an operating point into the failing set again, and signoff then reports it as an
   error, never as a pass. The lasting fixes are outside this project: the limiting function's guard
   should hold for every nan, and the model should not take a power of a negative number.

   Path per testbench. After the shunt capacitors were drawn and the decoder gained en3, the
   clean-clone run met the nan twice in two places on the schematic: the sp testbench at tt with law 2
   and qs 2 (all three return scales), and the start-up testbench's operating point at ss_hot, -40 C,
   3.0 V and 0.45 V, whose Newton retry converged but whose failed first attempt voids the run in
   signoff. Both now take Newton's step first (``optran 1 1 1 ...`` in the control section, after the
   reset in the start-up testbench, since a reset restores noopiter). With that change ``signoff sim
   -j 8 CONFIG sp --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0`` converged in all 105
   schematic and 185 extracted sp decks, and the start-up row in all 24 points on each view
   (``signoff sim -j 4 CONFIG startup --corner tt,ss_hot,ff_cold --samples 0``). The choice again
   rests on these runs and not on a proof.

   Retry. Every DC testbench reads its operating points as benches/rf_window.sp does: oppoint,
   coreop, testpin_check, bias_spread and esd_load, and the operating points ahead of the transients
   of startup, ramp and brownout. ``optran 0 1 1 0 1u 0`` at the start of the control section keeps
   gmin stepping first and turns the transient operating point off (a zero step), which would
   otherwise replace a failed operating point without a word. It stays off through ``reset``, so the
   operating point at the start of each transient is covered too, while ``reset`` restores the deck's
   own noopiter. Every plot is destroyed before an ``op`` and a vector of that op is read after it,
   so a failed op leaves nothing for a later line to read. A failed op is run once more after ``optran
   1 1 1 0 1u 0``, which changes only the first step to Newton's step from the starting values, with
   gmin and source stepping behind it as before. If that fails too, the testbench prints a line that
   begins with "Error:" and names the testbench, the step and the test_sel code (for example "Error:
   oppoint, replica 1 readings, select 01: no operating point from gmin stepping or newton's step")
   and quits with status 1. ``option noopiter=0`` inside a control section switches the path as well,
   but ``unset noopiter`` ends ngspice 45 in a segmentation fault. The block is written out in each
   testbench, because a file that ``source`` reads is loaded as a circuit of its own.

   The runs below were made before and after the change with ``signoff sim -j 2
   signoff/snowlark.toml BENCH --corner tt,ss_hot,ff_hot --samples 0`` (extracted), the same command
   on signoff/snowlark_schematic.toml for startup (schematic), and ``signoff sim -j 2
   signoff/snowlark_core.toml BENCH --corner tt,ss_hot --samples 0`` with and without
   ``--schematic`` for the block testbenches, whose configuration has no ff_hot corner. Every
   operating point converged at the first attempt, no log showed a failed stepping or a transient
   operating point, and every printed figure and every startup_op.txt equals the run before the
   change to the last printed digit.

   .. list-table::
      :header-rows: 1

      * - testbench
        - view
        - runs
        - operating points
      * - oppoint
        - extracted
        - 3
        - 9
      * - coreop
        - extracted
        - 3
        - 3
      * - testpin_check
        - extracted
        - 3
        - 6
      * - startup
        - extracted, schematic
        - 24, 24
        - 24, 24
      * - ramp
        - extracted
        - 3
        - 3
      * - brownout
        - extracted
        - 9
        - 9
      * - bias_spread
        - extracted, schematic
        - 2, 2
        - 14, 14
      * - esd_load
        - extracted, schematic
        - 2, 2
        - 2, 2

   Copies of oppoint, coreop, startup, ramp, brownout, bias_spread and esd_load were made in which vcc
   (vbias in bias_spread, the pin in esd_load) is forced two ways through 0 ohm sources. In ``signoff
   sim -j 2 CONFIG BENCH --corner tt --samples 0`` in that copy (extracted, one point of each swept
   row), each testbench printed its named error after the retry, signoff reported the row as not
   measured, and ngspice, run again on the deck that signoff wrote, exited with status 1.

   signoff voids a run whose first op failed, even where the retry converged. In a copy of coreop
   whose first attempt had neither gmin nor source stepping, the retry reached the usual operating
   point and the testbench printed ratio_min = 0.99957, as at tt without the change, but ``signoff
   sim -j 2 signoff/snowlark.toml coreop --corner tt --samples 0`` (extracted) reported the core_op
   row as not measured and cited ngspice's "Error: The operating point could not be simulated
   successfully". This is the rule of signoff's help on the specification table that any ngspice
   error voids a run. A retried operating point therefore never gives a sign-off figure. Its figures
   stand in run.log beside the error, so a miss of the circuit can still be told from a solver
   failure there, and the row stays not measured until the first attempt converges.

Replica and test pin
--------------------

Each replica is two unit npn13G2 instances inside its stage's array, one either side of the centre,
each at half a stage unit's current, so the 10% area draw of each instance is averaged over two. A
unit at half current has a VBE lower by VT ln 2, so each replica unit's emitter has two ballast strings
and an rppd rx = 2 VT ln 2 / I_unit (299 ohm in stage 1, 239 ohm in stage 2 at 27 C). I_unit is VT ln 8
over the PTAT resistor times a mirror ratio, so rx is a fixed multiple of an rppd value and tracks the
ballast over process and temperature. rx's length was set by simulation to null the error at tt
(l = 4.8 um and 3.86 um). The two bases join and are fed through 20 base-feed segments, which carry the
base current of one whole unit, as the stage's base feed carries 20. Replica 1 adds an rppd of 20 times
Le's DC resistance after its two emitters join. It is 23.5 ohm, sized for 1.17 ohm at 0.187 nH, and
was not resized for the present Le (see Return inductance). The collectors go straight to
test_out, whose forced vcc sits 15 to 20 mV above the stage's collector, while the replica's emitter
sits VT ln 2 higher, so the replica's VCE is within 5 mV of its stage's.

The readings for the datasheet are in the records Test pin by select code and Test pin left open, both
on the extracted core and made again on the present circuit, as was Test-pin error over 300 samples.
The record Test-pin error by source at tt predates the emitter returns and the RF pins. With test_out
forced to vcc, test_out carries 121.6 uA for code 01 and 151.6 uA for code 10 at tt. Over the five
corners the readings run from 85.7 uA (ss_cold, code 01) to 223.7 uA (ff_hot, code 10), within 1.4% of
1/20 of the selected stage's current. Over 30 mismatch samples at tt they span 113.9 to 128.5 uA and
138.8 to 160.1 uA, and over 30 samples at each of the five corners 80.1 to 189.9 uA (code 01) and 97.5
to 235.9 uA (code 10). Most of that spread is the stage current's own, which the reading follows, and
the error against 1/20 of the stage current stays within 4.75% in all 150 samples and within 5.15% in
300 samples at tt and ss_hot. Codes 00 and 11 leave only leakage on test_out, 6 nA at tt and 1.22 uA
at ff_hot.

After a change of test_sel the reading is within 1% of its final value after 62 ns and within 0.1%
after 325 ns at the slowest corner (ss_hot, the change from 01 to 10). The slowest of the 150 mismatch
samples takes 73 ns and 341 ns, so a wait of 1 us before each reading covers every corner.

With a stage selected and test_out left open, the selected replica saturates. test_out settles at 8 to
11 mV, the replica's VCE at 6 to 7 mV, and its emitter carries only the 1.4 to 4.4 uA that its 20
base-feed segments pass. The stage current changes by at most 0.05% and its VCE by at most 1 mV, and S21
at 10 GHz moves by at most 0.004 dB against the mux off. An open test_out with a stage selected
therefore leaves the amplifier working.

The row test_pin_nominal holds the error without mismatch to 2% at every corner, which is the budget
of the snowlark architecture for the systematic part, on the extracted core (signoff/snowlark.toml) and
on the schematic (signoff/snowlark_schematic.toml). Its worst corner is ff_cold, at 0.79% on both. A
compensation resistor rx a third short in stage 1 (l = 3.2 um for 4.8 um, netlist and layout alike)
passes LVS and moves stage 1's error to between 3.59% (ss_hot) and 4.14% (ff_hot), extracted. The
nominal row fails on it at every corner, while the 10% row with mismatch still passes (7.36% at worst,
ff_hot sample 14, from ``signoff sim signoff/snowlark.toml testpin --samples 30`` at every corner in a
patched copy), so it is kept as the planted fault replica_rx_short.

Test-pin readings from the operating point
   On the extracted core the test-pin rows read each sample from an operating point in each select
   state (benches/testpin.sp), which takes about 6 s against about 25 s for the two transients of
   benches/testpin_tran.sp. A failed operating point in ngspice falls back to a transient one, which
   can leave the self-biased core off. The testbench therefore compares both stage currents in both
   select states with 20 units of the intended PTAT share, from a copy of the PTAT resistor as in the
   coreop testbench, and stops with an error outside 0.75 to 1.25. Over the 150 mismatch samples of
   the test_pin row the ratios lie between 0.926 and 1.096. The row test_pin_op runs both transients
   and both operating points at every corner without mismatch (benches/testpin_check.sp) and holds
   the largest difference of the four currents to 1000 ppm. It was at most 28 ppm (ss_cold). On the
   155 runs of the test_pin and test_pin_nominal rows the operating point gave every error within
   0.0024 percentage points of the transient's (``signoff sim signoff/snowlark.toml testpin --corner C
   --samples 30``, extracted, against the transient samples of ``signoff run signoff/snowlark.toml``
   before the change).

   The schematic keeps the transients. Its operating point failed in 9 of 150 samples (ss_hot 11, 12
   and 23, ss_cold 3 and 4, ff_hot 4, 5, 21 and 23) with "timestep too small" in the transient
   operating point, and gear integration with reltol = 1e-4 left two of them failing (ss_cold 3 and
   ff_hot 23), while every transient of the same samples ran through (``signoff sim
   signoff/snowlark_schematic.toml testpin --corner C --samples 30``).

Model
-----

The model (snowlark/model.py, run by the model testbench, ``python3 -m snowlark.modelbench``) gives S21,
noise figure and IIP3 at 10 GHz at any temperature from -40 to 125 C and collector rail from 0.45 to
0.65 V. It is fitted at each corner's own point from block simulations of the extracted stages, which the
testbench runs itself at that corner through the sign-off header and netlist. The same testbench also
simulates the whole circuit (the deck of the sp testbench at 10 GHz alone) and prints the absolute
difference of the two S21 figures as s21_err_db.

Block data
^^^^^^^^^^

The stages are cut at the interstage. Stage 1 runs with its input match and lumped inductors into 50 ohm
at its collector, stage 2 from 50 ohm at its input through its output match into 50 ohm, each on its own
rails, and the bias block feeds both as in the circuit. The inductor values are read from
cells/snowlark.sp, and the three shunt capacitors come with the stage cells, so the model sees the
circuit's own values. The operating point of this deck gives the bias-line voltages, and a second deck
holds the bias lines at them, because every new operating point of the self-biased block costs 2.5 s of
gmin stepping. The second deck gives:

.. list-table::
   :header-rows: 1

   * - data
     - how
   * - 5 by 5 impedance matrix of each stage at 10 GHz
     - ac test currents at port 1, port 2, base to emitter and collector to emitter of the 20 units, and
       across the rsil tank damping, with both ports in 50 ohm
   * - emitter feedback at 10 MHz and 20 GHz
     - base-emitter voltage left by a test current beside the collector current
   * - noise parameters (Fmin, Rn, Yopt)
     - .noise with silent source resistors of 50, 100 and 25 ohm and 50 plus and minus j40 ohm, fitted as
       F Gs = Fmin Gs + Rn abs(Ys)^2 - 2 Rn (Gs Gopt + Bs Bopt) + Rn abs(Yopt)^2
   * - hybrid pi of one unit (gm, gpi, cpi, cmu, go)
     - Y at 10 GHz of one npn13G2 at the stage's own VBE and VCE, with both raised by 10 mV (for tf) and
       with VCE lowered by 10 mV (for the slopes against VBC)
   * - g1, g2, g3
     - dc sweep of the bias line, a fifth-order fit of Ic against the units' own VBE within 15 mV of the bias
   * - rsil resistance
     - operating point of one rsil of the stage's size

Equations
^^^^^^^^^

The PTAT law gives each stage current as Ic = Ic0 (T / T0) R(T0) / R(T), with rppd's TC1 of 170 ppm/K
and TC2 of 0.4 ppm/K2, so gm = Ic / VT follows 1 / R(T). VBE follows the npn13G2 card's saturation
current (EA = 1.056 eV, XIS = 2.30), the ballast drop goes as T, and the collector sits below the rail by
the feed drops times the current ratio. tf goes as T^0.7 as in the card, so cpi moves by tf gm. The base
current follows the card's IBEI law (EAIE = 1.056 eV, XII = 3.30, NEI = 1.066). The forward base-collector
junction injects against a saturation current that moves with temperature as the base-emitter one
does, so the saturation terms of gm, gpi, cpi and go follow VCE / VT. cmu follows VBC against the
junction's built-in potential (0.558 V at 27 C, moved with temperature as ni does). The changes of the
hybrid pi of 20 units and of rsil (TC1 of 3100 ppm/K) are connected across the internal ports of the
measured impedance matrix, Z' = (I + Z Y)^-1 Z, and S = 2 Z' / 50 - I at the outer ports.

The two stages are cascaded as scikit-rf noisy networks. The noise temperatures (Fmin - 1 and Rn) scale
with absolute temperature, since the shot noise at a fixed gm and the thermal noise of the losses both
go as kT, and Yopt is held.

IIP3 comes from the power series of each stage's Ic against VBE, in the feedback form of a single
nonlinear transconductance in a linear network. With Zcl the base-emitter voltage that a current beside
the collector current leaves, K3 = g3 - 2 g2^2 (2/3 Zcl(10 MHz) + 1/3 Zcl(20 GHz)), and the base-emitter
amplitude at the intercept is v^2 = 4/3 g1 / (abs(K3) abs(1 - g1 Zcl(10 GHz))). The source power follows
from the base-emitter voltage per source emf in the impedance matrix. Stage 2 is driven from stage 1's
output impedance, and 1 / IIP3 = 1 / IIP3_1 + G1 / IIP3_2 with G1 stage 1's available gain. The power
series scales as Ic / VT^n with temperature. Self-heating follows the dc sweep, so the third-order term
includes a little thermal feedback that the tones do not see. The base current's own nonlinearity and
the nonlinear capacitances are left out.

Results
^^^^^^^

``make model-sweep`` runs ``signoff sim signoff/snowlark.toml model --corner C`` at each corner and
evaluates the model fitted there over -40 to 125 C and a collector rail of 0.45 to 0.65 V at that
corner's process (doc/records/model_sweep.rst and doc/plots/model_sweep.png, extracted stages and bias
block, model):

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 10 GHz, lowest / highest (dB)
     - noise figure, highest (dB)
     - IIP3, lowest (dBm)
   * - tt
     - 16.81 / 18.45
     - 3.72
     - -19.9
   * - ss_hot
     - 14.56 / 17.14
     - 4.26
     - -19.1
   * - ff_cold
     - 18.04 / 20.06
     - 3.46
     - -20.7
   * - ss_cold
     - 15.30 / 16.52
     - 4.06
     - -19.1
   * - ff_hot
     - 18.18 / 20.34
     - 3.52
     - -20.6

The record keeps the extremes over the range only. The model bench's figures at each corner's own
point (the model's S21 against the whole circuit, the noise figure, IIP3 and the CPU time) were not
made again on the present circuit, apart from the IIP3 at tt in the two-tone record below. The specification's stretch IIP3 of -12 dBm is not met at tt, and
the lowest IIP3 over the range is -20.7 dBm at the ff_cold process. The stretch row stays open in
signoff/pending.

The model fitted at tt is compared with the whole extracted circuit at tt at -40, 27 and 125 C and
rails of 0.45 and 0.65 V (``signoff sim signoff/snowlark.toml model --corner tt --at temp=-40,27,125
--at vdd=0.45,0.65``, in the same record). The model's S21 is 0.26 to 0.48 dB high, and 0.73 dB at
-40 C and 0.65 V and 1.22 dB at 125 C and 0.45 V, so it is optimistic at every point. Its noise
figure is within 0.11 dB and its IIP3 within 1.1 dB of the model fitted at each point itself. The
gain_range row holds the lowest model S21 over the range at the corner's process to at least 10 dB.
The sweep's lowest, 14.56 dB at the ss_hot process, lies 4.56 dB above it, which covers this error.

A two-tone transient of the whole circuit at tt (10.0 and 10.1 GHz, -40, -35 and -30 dBm a tone,
``make twotone``, doc/records/twotone.rst, extracted stages and bias block) gives -17.1 dBm from lines
of slope 1 and 3 through the points, against -17.5 dBm from the model. The fitted slopes are 0.90 and
2.69, so the -30 dBm point already compresses, and the -40 dBm point alone gives -17.58 dBm.

The planted fault tests/faults/lc1_value.patch enters Lc1 as 0.03 nH, a tenth of its value, which
moves the interstage tank far above the band. Its figures on the present circuit are not recorded.

History of the model figures
   On an earlier circuit, before the emitter returns, the rebuilt stage 1 tank and the RF pins, the
   model bench at each corner's own point gave the figures below (``signoff sim -j 2
   signoff/snowlark.toml model --corner C``, extracted stages and bias block, model).

   .. list-table::
      :header-rows: 1

      * - corner
        - S21 model / whole circuit (dB)
        - error (dB)
        - noise figure (dB)
        - IIP3 (dBm)
        - lowest S21 over the range (dB)
        - CPU (s)
      * - tt
        - 18.96 / 18.88
        - 0.09
        - 2.74
        - -18.7
        - 18.06
        - 16
      * - ss_hot
        - 15.95 / 15.87
        - 0.08
        - 3.75
        - -13.6
        - 15.95
        - 27
      * - ff_cold
        - 19.50 / 19.41
        - 0.09
        - 2.23
        - -21.5
        - 19.25
        - 14
      * - ss_cold
        - 16.65 / 16.60
        - 0.06
        - 2.57
        - -19.8
        - 16.65
        - 11
      * - ff_hot
        - 19.87 / 19.73
        - 0.14
        - 3.13
        - -16.3
        - 19.35
        - 20

   The noise figure agreed with the noise testbench (2.76 dB at tt and 3.76 dB at ss_hot, extracted).
   Stage 1 alone reached -8.7 dBm at tt, and stage 2, driven through 7.0 dB of stage 1 available gain,
   set the cascade. The worst corner was ff_cold, where the model gave -21.5 dBm at 19.4 dB of gain,
   and stage 1 alone reached -11.2 dBm there. With 1 / IIP3 = 1 / IIP3_1 + G1 / IIP3_2 and stage 1's
   available gain of about 7 dB, -12 dBm would have needed stage 2 to reach +2.7 dBm at its input,
   16.7 dB above its -14.0 dBm. Three changes were simulated on the schematic at ff_cold (worst
   IIP3) and ss_hot (least gain), in copies of the project with the model testbench (``signoff sim
   signoff/snowlark.toml model --corner ff_cold,ss_hot --schematic``, model fitted to the schematic
   stages):

   .. list-table::
      :header-rows: 1

      * - change
        - IIP3 at ff_cold (dBm)
        - S21 at 10 GHz, ff_cold / ss_hot (dB)
      * - none (schematic)
        - -24.5
        - 22.0 / 18.2
      * - stage 2 emitter bypass returned through 3.3 ohm of rppd
        - -21.0
        - 19.0 / 16.3
      * - stage 1 tank damping rsil of l = 8 um
        - -22.7
        - 20.0 / 17.3
      * - stage 2 reference from four mirror units instead of three
        - -24.1
        - 24.4 / 19.3

   Degenerating stage 2 bought 3.5 dB for 3 dB of gain, and a stronger stage 2 current raised the
   gain as much as the intercept. On the schematic stage 1 alone gave -13.9 dBm at ff_cold, below the
   row, so no change of stage 2 could meet it there. Stage 1's intercept is set by Le, which also sets
   the input match and the noise figure.

   On that circuit the S21 error of the model fitted at tt was within 0.33 dB except at -40 C and
   0.65 V (+0.60 dB) and at 125 C and 0.45 V (+1.16 dB). With the true unit cmu in the model at 125 C
   and 0.45 V the error fell to 0.3 dB, so the base-collector capacitance law is the weak part. Linear
   slopes in VCE / VT first gave +2.10 dB there, and the built-in potential's temperature law for cmu
   +1.16 dB. The two-tone transient at tt gave -18.7 dBm, the same as the model.

   The lc1_value fault then entered Lc1 as 0.05 nH, a tenth of the 0.5 nH of that time, and the
   model's S21 at ss_hot fell to -6.6 dB (whole circuit -6.5 dB), which fails gain_range. In the
   patched copy of ``signoff run signoff/snowlark.toml --only faults`` the row read -5.1 (tt), -6.6
   (ss_hot), -4.2 (ff_cold), -6.3 (ss_cold) and -4.1 dB (ff_hot). That run was stopped during its
   clean pass of the whole specification, so its verdict was not reached. A tenfold Le was tried
   first, but it raised S21 at 10 GHz at tt and ss_hot and was not caught.

Layout
------

The drawn core is three blocks, lna_stage1, lna_stage2 and bias. They are drawn from the PDK's own
PCells by one klayout.db script a block, with every wire placed explicitly. Both stages come from
layout/stage.py, the bias block from layout/bias.py and the ESD pair of the RF pins from
layout/rf_esd.py. The scripts share the primitives in layout/draw.py (PCell instances, boxes, via stacks,
port labels and resistor strings), and ``make layout`` runs them all in one layout through
layout/blocks.py. The device sizes and counts sit in one table in layout/floorplan.py and follow the
netlists, so a retuned capacitor or resistor changes one entry. The same plain Python module holds the
floorplan of the stages, which ``make returns`` reads as well (see Return inductance). Each block is one
cell, written to build/gds/NAME.gds. The inductors stay lumped outside the core and meet it at the
labelled ports.

.. image:: plots/layout.png

Stage 1, stage 2 and the bias block, from left to right (drawn layout, ``make layout-plot``).

Stages
^^^^^^

Both stages have the same floorplan. The 20 units and the two replica units form one row of 24 columns
at a 7.5 um pitch: a dummy npn13G2, ten units, replica units a and b, ten units and a second dummy.
Every column holds its npn13G2 with the collector strapped up, the base strapped down and its four
ballast segments below. The replica units take the two columns either side of the row's centre, so
their centroid is the centroid of the 20 units and a linear gradient along the row moves the replica
current as much as the stage current. Each replica unit has the orientation, the ballast string and the
surroundings of a stage unit, and the dummies at the row ends give the outer units the same neighbours
as the inner ones. The dummies have every terminal and every ballast segment on gnd, and LVS drops
them.

The ballast string in a replica column is the first of the two strings of that replica unit. Its foot
is taken on Metal5 to a bank of four resistor columns left of the replica switch, below the ground
rail: a dummy, replica b, replica a and a second dummy. Each bank column repeats the ballast's four
segments (4 um wide, at the same 1.6 um gap between bodies) and continues, at the same gap, with the
compensation resistor (4 um by 4.8 um in stage 1, 3.86 um in stage 2), so the replica's eight segments
are the stage ballast's own geometry. The dummy columns are tied to gnd. In stage 1 the two
compensation resistors join at rep_emit, and the copy of le's dc resistance (10 um by 0.64 um) lies
under them, from rep_emit to rep_sw. The bank is about 140 um from the row's centre, so a gradient of
the rppd sheet across the core shifts the replica's second strings against the stage ballast, while
the first strings sit at the centroid. The replica collectors join on a Metal5 bar at rep_c. The
replica bases join on Metal5 and are fed from the base feed row. The replica emitter stacks stop at
Metal3, under the Metal4 emitter bus of the stage, and carry the labels rep_emita and rep_emitb, by
which the operating-point testbench finds them after extraction.

The collector bus runs above the row on Metal4, with the col port between the replica columns. The base
bus runs below the row on TopMetal1, whose sheet resistance is a fifth of Metal4's (see Base bus
resistance under Layout failures). The emitter bus lies on Metal4 over the tops of the ballast strings
and comes down between the columns to a row of TopMetal1 stacks over the emitter bypass capacitors. In
both stages the foot of every ballast string goes by its own stack and Metal5 strap to the bottom plates
of the bypass capacitors, which lie on one Metal5 sheet. The sheet is the stage's emitter return and is
not tied to gnd inside the block. It leaves the stage at one point, the emit port on its lower edge
under the middle of the unit row. Above the bypass capacitors a Metal1 ground rail carries a substrate
tap under every column and the dummies' ties.

Stage 1's base stopper (40 um by 0.5 um) lies along the left end of the base bus with its lower head on
the bus's centre line, strapped into it by eight stacks, so base_q is the bus itself. Its upper head,
widened in Metal1, is the base port. Stage 2's stopper (13.5 um by 0.5 um) lies the same way, and its
upper head goes on Metal5 to the bottom plate of cc and on TopMetal1 to the top plate of ci, whose
bottom plate joins the ground plate of the supply row. The base feeds are one row of 23 identical rppd
segments left of the unit row: a dummy, the stage's base resistor, the replica's 20 in series and a
second dummy, so the stage's and the replica's base resistors match by construction.

The shunt arms of the matches are drawn in the stages. Stage 1's pin shunt (xcpin, 3.74 um) sits beside
the upper right corner of cin, with its top plate strapped on TopMetal1 into cin's and its bottom plate
joined to the ground plate of the supply row. Its base-emitter shunt (xcex, 5.16 um) sits at the upper
left corner of the bypass sheet, into which its bottom plate merges. The top plate rises on TopMetal1
to just below the base bus, and a Metal5 strap crosses the bus between two stopper stacks to the base
port. The crossing is needed because the bus itself is base_q. Stage 2's output shunt (xcsh, 6.7 um)
lies right of the output capacitor. Its bottom plate joins the ground plate of the supply row, and its
top plate is the rf_out port, which Lo reaches from out.

The capacitors are 58 um plates in two rows. Above the unit row are the damping dc block and the four
supply capacitors, with the supply feed resistors (two in stage 1, three in stage 2) along their top
edge. Below it are the four emitter bypass capacitors. The tank damping rsil lies along the row between
the collector bus and the supply row, its right head on the first unit's collector strap and its left
head taken up on TopMetal1 to the dc block. Stage 1's tank capacitor (13.4 um) lies over the units just
right of the replica columns, between the base bus and the supply row. Its top plate is strapped on
TopMetal1 to a stack in the middle of the collector bus, beside the col port, and its bottom plate joins
the ground plate of the supply row. Stage 2's output capacitor lies right of the unit row at the end of
the collector bus. A ground spine on Metal1 and Metal5 at the left edge carries substrate
taps and the ground plates.

Bias block
^^^^^^^^^^

Floorplan
   A channel of Metal4 tracks, one for each net, runs across the block, and every terminal reaches its
   track by a straight Metal3 run. The script refuses two runs of different nets that come closer than
   the Metal3 spacing. Above the channel sit the start-up group at the left end, the mirror row and the
   two decoupling capacitors, which end flush with the plate row below (see Decoupling strap beside a
   plate strap). Below it sit the PTAT core with its rppd pair, the nMOS cascodes with
   the cascode-gate branch, and the two references. The four plates of the reference loop capacitors
   form a row under everything else, and their straps rise to the channel on Metal5 and TopMetal1,
   which nothing below the channel uses.

Start-up
   The start-up devices sit apart at the left end, the sense and kick nMOS over one substrate tie. The pMOS diode and the pull device have n-wells of their own, tied to vbias and
   to start_top, as their bulks are in the netlist.

PTAT core
   The 36 npn13G2 units form a 6 by 6 array at a pitch of 6.7 by 7.5 um. The four small units sit at
   the corners of the inner 4 by 4 square, so both groups have their centroid at the array's centre. A
   ring of 28 dummies, with collector, base and emitter on gnd, surrounds the array, and substrate ties
   run above and below it. Each row carries base and col2 in Metal2 and emit2 and gnd in Metal3.

Mirror row
   Each column holds one mirror device (w = 8 um, l = 4 um) above its cascode (w = 8 um, l = 1 um) at a
   pitch of 7 um. The core mirror sits in the middle in the order left, right, right, left. The output
   units stand in pairs mirrored about the core, stage 1 and stage 2 interleaved, and an odd unit of
   either output goes into the middle of the core, so both centroids lie within half a pitch of the
   row's centre. A dummy column at each end has every terminal on vbias, so every output unit has a
   column of the same kind on both sides. The cascode-gate diode sits beyond the right dummy. One pSD
   and one ThickGateOx rectangle cover the whole row (see Mirror row implants).

References
   Each reference is a stage unit, one npn13G2 (Nx = 1) with its ballast string directly under the
   emitter, beside its nMOS cascode, its follower and its sink npn13G2 (Nx = 3, the 15 uA follower
   load). The ballast is drawn from the stage's own segments (w = 4 um, l = 2.76 um in stage 1 and
   l = 2.14 um in stage 2), which the script takes from the stage's entry of the size table, stacked
   head to head in columns of six at the stage's 1.6 um gap. Stage 1's reference has 22 segments in
   series and a last half segment of two in parallel. The second of the pair stands in a column of its
   own beside the first, with both heads joined, and its foot goes down the free side to the substrate
   tie. The base feed is the stage's own base resistor, 80 segments of 0.5 by 9.6 um for stage 1 and
   100 of 0.5 by 3.8 um for stage 2, upright as in the stage's feed row and at its 1.4 um pitch, in
   rows of 27 that run back and forth up towards the channel. The reference feed and the stage's base
   resistors therefore match in sheet and in end resistance.

.. list-table:: Ports (text labels on the metal's label layer)
   :header-rows: 1

   * - port
     - layer
     - block
   * - rf_in, in
     - TopMetal1 (input capacitor top plate)
     - stage 1, stage 2
   * - gate
     - Metal5 (input capacitor bottom plate)
     - stage 1
   * - emit
     - Metal5 (bypass capacitor bottom plates, lower edge under the middle of the unit row)
     - both stages
   * - out
     - Metal5 (output capacitor bottom plate)
     - stage 2
   * - rf_out
     - TopMetal1 (output shunt top plate)
     - stage 2
   * - base
     - Metal1 (upper head of the base stopper)
     - stage 1
   * - col
     - Metal4
     - both stages
   * - sup
     - TopMetal1 (supply capacitor top plates)
     - both stages
   * - rep_c
     - Metal5
     - both stages
   * - rep_emita, rep_emitb
     - Metal3 (replica emitter stacks)
     - both stages
   * - vcc, bias, rep_en, gnd
     - Metal1
     - both stages
   * - vbias
     - Metal2 (source line of the mirror row)
     - bias
   * - bias1, bias2
     - Metal1 (last head of each base feed)
     - bias
   * - gnd
     - Metal1 (lower substrate tie of the PTAT core)
     - bias

Areas
^^^^^

All three blocks pass the PDK's DRC deck with no error and match their netlists in LVS, and the planted
replica-emitter fault fails LVS (``signoff run signoff/snowlark_core.toml``, SIGNOFF PASS). Sizes are
the cells' bounding boxes, and the areas and wiring capacitance are the figures CELL.area_um2 and
CELL.wiring_fF of that run (extracted layout).

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - wiring (fF)
   * - lna_stage1
     - 309.0 by 171.4
     - 52,963
     - 853
   * - lna_stage2
     - 309.0 by 168.9
     - 52,196
     - 797
   * - bias
     - 248.6 by 202.1
     - 50,248
     - 999

Extracted capacitance
^^^^^^^^^^^^^^^^^^^^^

The netlists carry no wire estimates, and the extracted netlist carries the real capacitance. The
tables give the sum of the extracted wiring capacitors on each net, from the netlists of the pex check
of ``signoff run signoff/snowlark_core.toml`` read by ``python3 scripts/net_capacitance.py
build/signoff/snowlark_core/netlists/CELL.spice NET ...`` (extracted layout). The rest of each total
is coupling to other nets.

.. list-table::
   :header-rows: 1

   * - net
     - stage 1 (fF)
     - stage 2 (fF)
   * - unit bases (base_q in stage 1, base in stage 2)
     - 55.4 (33.4 to gnd, 12.1 to emit_dc)
     - 48.5 (30.3 to gnd, 12.1 to emit_dc)
   * - ahead of the stopper (base in stage 1, base_rf in stage 2)
     - 16.8 (9.6 to gnd, 3.4 to base_q)
     - 19.1 (14.6 to gnd)
   * - col
     - 40.8 (31.7 to gnd)
     - 37.6 (29.1 to gnd)
   * - emit_dc
     - 185.0 (81.5 to gnd, 61.1 to emit)
     - 182.1 (80.3 to gnd, 60.9 to emit)
   * - emit
     - 207.7 (140.1 to gnd)
     - 206.2 (139.4 to gnd)

About 12 fF of each unit base's capacitance couples to the emitter and so adds to the units'
base-emitter capacitance. Stage 2's base_rf capacitance lies in parallel with ci. The emitter is
bypassed by 20 pF, so emit_dc and emit are one node at 10 GHz, and their 221 fF to gnd lies in parallel
with lret1 and le in stage 1 and with lret2 in stage 2. Most of it is the bottom plates of the bypass
capacitors, which face emit as the netlist orders their plates, and the straps of the ballast strings,
which return to emit.

.. list-table::
   :header-rows: 1

   * - bias net
     - total (fF)
     - to gnd (fF)
   * - base
     - 116.7
     - 76.2
   * - ngate
     - 132.4
     - 17.2
   * - pgate
     - 93.6
     - 4.9
   * - ref1_top
     - 102.0
     - 43.9
   * - ref2_top
     - 103.3
     - 52.0
   * - bias1
     - 42.6
     - 23.8
   * - bias2
     - 40.0
     - 25.6

Most of pgate's wiring capacitance (53 fF) is to vbias, from its gate line beside the source line of the
mirror row, so it lies across the mirror devices' own gate-source capacitance. The wiring on ref1_top
and ref2_top is 1% of their 10 pF. On bias1 and bias2 it is 2% of the 2 pF decoupling, which sets the
second pole of the reference loop with the follower, and about 10 fF of it couples to ref1_top and
ref2_top, the follower gates.

Return inductance
^^^^^^^^^^^^^^^^^

The extraction holds capacitance only, so no inductance of the drawn wiring reaches a simulation.
Stage 1's input resistance is about wT (Le + lret1), so a few tens of pH in its emitter return move S11
and K. Each stage's return is therefore drawn short and wide, estimated from the floorplan, and placed
in the netlist as an inductor of its own.

Both stages return the same way. Each unit's emitter comes down a Metal3 riser to the Metal4 emitter
bus, which drops between the columns to a Metal4 bar and on through TopMetal1 stacks to the top plates
of the four bypass capacitors. The bottom plates and the ballast feet share one Metal5 sheet of 241 by
59.2 um, which leaves the stage at the emit port on its lower edge, under the middle of the unit row.
Stage 1's emit port meets Le, and stage 2's (emit2 of snowlark_core) goes to gnd outside the core. With
the port at the left end of the sheet, where stage 1 first had it, the sheet alone comes to about
127 pH by the same formula, against 22 pH for its two parts either side of the middle.

``make returns`` (scripts/return_inductance.py) reads the lengths and widths from layout/floorplan.py
and the metal thicknesses from the kit's typical interconnect stack (sg13g2_typ.itf). Each strap is a
straight bar of rectangular section with the partial self-inductance

   L = 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) H, for l, w and t in metres

of Grover, "Inductance Calculations: Working Formulas and Tables" (straight conductors). The straps of
a segment are combined in parallel with their mutual inductance neglected. Every strap is taken to
carry its share over its whole length, which overstates the sheet, because the sheet collects its
current along the row. The via stacks are left out, and so are the ballast strings, because the
20 pF bypass carries nearly all of the RF current.

.. list-table:: Return inductance (``make returns``, drawn layout)
   :header-rows: 1

   * - segment
     - straps
     - stage 1 (pH)
     - stage 2 (pH)
   * - emitter risers, Metal3, 7.4 by 0.8 um
     - 20
     - 0.22
     - 0.22
   * - emitter bus to the drops, Metal4, 3.75 by 1.2 um
     - 40
     - 0.04
     - 0.04
   * - bus drops, Metal4, 23.9 (stage 2 21.4) by 1.2 um
     - 21
     - 0.88
     - 0.77
   * - bypass plates, 58 by 58 um
     - 4
     - 4.09
     - 4.09
   * - sheet to emit, Metal5, 93.75 and 147.25 by 59.2 um
     - 2
     - 22.04
     - 22.04
   * - total
     -
     - 27.3
     - 27.2

In cells/snowlark.sp the estimates are lret1, in series between emit1 and Le, and lret2, from emit2 to
gnd. Each is the global parameter lret times its estimate, and lret is 1 in benches/dut.inc and
benches/stages.inc, so a testbench can scale both returns or remove them. Le's lumped value is its
total of 0.15 nH (0.187 nH when the returns were added) less lret1, so lret = 1 keeps stage 1's emitter
inductance and adds stage 2's return. The benches copy the elements where they build the circuit from
the stages (the interstage cut of benches/sp.sp, benches/stages.inc and the model testbench). ngspice
takes lret = 0 as a short.

On the present circuit the noise figure at 10 GHz at tt is 2.93, 3.10 and 3.30 dB at lret 0, 1 and 2
(``make characteristics``, doc/records/characteristics.rst, extracted core, which gives the same rows at
every corner). The S-parameters against lret were not made again on the present circuit.

The table below is the circuit of the change, before the rebuilt stage 1 tank and the RF pins. It
gives the whole circuit at tt with the test mux off, from ``signoff sim signoff/snowlark.toml sp noise
--corner tt --samples 0 --at mux=0 --at lret=0,1,2``, on the extracted core and with --schematic. The
column without returns is the netlist before lret1 and lret2 were added, run by the
same command. The whole-circuit noise testbench did not reach an operating point on the schematic at
tt then, with or without the returns, so the schematic has no noise figure.

.. list-table:: Whole circuit at tt against lret
   :header-rows: 1

   * - figure
     - extracted, without returns
     - extracted, lret 0 / 1 / 2
     - schematic, without returns
     - schematic, lret 0 / 1 / 2
   * - S21, 9.5 to 10.5 GHz, lowest (dB)
     - 18.16
     - 18.82 / 17.56 / 16.08
     - 20.91
     - 21.49 / 20.24 / 18.91
   * - S21 at 10 GHz (dB)
     - 18.88
     - 19.58 / 18.28 / 16.80
     - 21.51
     - 22.17 / 20.83 / 19.44
   * - S11, 9.5 to 10.5 GHz, highest (dB)
     - -15.56
     - -13.45 / -15.95 / -15.38
     - -9.89
     - -8.73 / -10.38 / -10.78
   * - S22, 9.5 to 10.5 GHz, highest (dB)
     - -13.36
     - -13.82 / -15.60 / -16.89
     - -12.83
     - -13.43 / -14.91 / -15.52
   * - Rollett K, 0.1 to 40 GHz, lowest
     - 3.74
     - 3.58 / 3.68 / 2.35
     - 2.43
     - 0.66 / 2.87 / 3.75
   * - noise figure at 10 GHz (dB)
     - 2.75
     - 2.58 / 2.73 / 2.92
     -
     -

At lret = 1 stage 1's emitter inductance was as before and stage 2 gained 27 pH in its emitter, and
the band's lowest S21 was 0.6 dB below the netlist without returns. Each step of lret cost 1.3 to
1.5 dB of S21 and 0.15 to 0.19 dB of noise figure. On the extracted core K stayed above 2.3 up to
lret = 2. On the bare schematic K fell to 0.66 at lret = 0, where the stages have no return inductance
and stage 1 had only the lumped 0.160 nH of Le.

Le's model resistance follows its inductance. With the returns added the lumped Le had 1.00 ohm at DC
instead of 1.17 ohm, while replica 1 still copied the 1.17 ohm (23.5 ohm). Stage 1 then ran 2.445 mA
instead of 2.438 mA at tt, and the test-pin error of code 01 moved from -0.25% to -0.54% (``signoff
sim signoff/snowlark.toml testpin --corner tt --samples 0``, extracted core, against the netlist
without returns). The present lumped Le of 0.123 nH has 0.77 ohm at DC with law 0, from the series
resistor of 6.2832e9 ohm per henry in cells/ind_q10.sp, and replica 1 still copies 1.17 ohm. The
test-pin error of code 01 at tt is -0.94% on the present circuit (record Test pin by select code), so
replica 1's copy resistor, still 20 times 1.17 ohm, was not resized.

Block rows
^^^^^^^^^^

Each block has one row in signoff/snowlark_core.toml, the configuration of kind analog, from a
testbench that places it between its real neighbours. The stage testbenches hold the input match, the
bias block, the other stage, the lumped inductors and the output match into 50 ohm, with the inductor
values of the whole circuit. The limits come from the budgets of the snowlark architecture (section
Budgets). The whole amplifier may have a noise figure of 4.2 dB at its worst corner, of which 0.5 dB is
for the base feed, the ballast and stage 2, so stage 1 with its input network has 3.7 dB. S21 is
planned 3 dB above the specification's 10 dB at the worst corner, and 1 dB of that is allotted to each
stage's layout, so stage 2 must keep its lowest schematic corner (6.02 dB at ss_hot when the limit was
set) less 1 dB. The bias row holds the spread of either stage current over vbias 3.0 to 3.6 V to 2%,
with both stages as the load and their collectors held where they sit at tt. The figures below were
made on the circuit with the emitter returns, before the rebuilt stage 1 tank and the RF pins, and the
block rows have not been run again on the present circuit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic tt / ss_hot / ff_cold
     - extracted tt / ss_hot / ff_cold
   * - stage 1 noise figure at its collector, 10 GHz
     - at most 3.7 dB
     - 2.16 / 2.88 / 1.69 dB
     - 2.25 / 3.05 / 1.77 dB
   * - stage 2 lowest voltage gain from col1 to rf_out, 9.5 to 10.5 GHz
     - at least 5.0 dB
     - 7.04 / 5.98 / 7.71 dB
     - 6.83 / 5.78 / 7.46 dB
   * - spread of either stage current over vbias 3.0 to 3.6 V
     - at most 2%
     - 0.39 / 0.53 / 0.47%
     - 0.39 / 0.53 / 0.47%
   * - S21 of the stage 2 testbench, lowest from 9.5 to 10.5 GHz (no row)
     -
     - 20.24 / 16.69 / 20.97 dB
     - 17.56 / 14.49 / 18.28 dB

The schematic figures come from ``signoff sim signoff/snowlark_core.toml BENCH --corner
tt,ss_hot,ff_cold --schematic --samples 0`` (stage1, stage2 and bias_spread testbenches). The extracted
ones come from the same command without --schematic for the stage rows and from ``signoff run
signoff/snowlark_core.toml`` for the bias row, and in both all three blocks are extracted. The stage
testbenches hold the return inductances at lret = 1 (see Return inductance). The extraction holds
capacitance only, so these figures leave out the wire resistance, and the bias row,
a dc one, gives the same figures on both. At vbias 3.3 V the stage currents were 2.48 and 3.03 mA at
tt, 2.95 and 3.60 mA at ss_hot and 2.15 and 2.63 mA at ff_cold.

Layout failures
^^^^^^^^^^^^^^^

Base stopper below the minimum length
   Stage 2's base stopper was an rppd of 10 um by 0.3 um, while the PDK's shortest rppd is 0.5 um
   (Rppd.e), and the PCell draws 0.5 um for any shorter length, so LVS failed on it. The netlist now
   takes 13.5 um by 0.5 um, which gives the same 14.8 ohm in the PDK's model (14.79 against 14.81 ohm
   at 27 C from an ngspice operating point).

Base bus resistance
   An earlier base bus was Metal4, 0.8 um wide and 210 um long, about 23 ohm end to end at the 88 mohm
   per square of the PDK's extraction rules. Fed from one end into 20 units, it puts about 11 ohm in
   series with the base, which the capacitance-only extraction does not see. With 11 ohm added between
   lg and the base port, the extracted stage 1 noise figure rose from 2.28 to 2.99 dB at tt and S21 fell
   from 15.11 to 14.05 dB (9.49 dB at ss_hot). The bus is now TopMetal1, 2.1 um wide, at 18 mohm per
   square and about 0.9 ohm in series, which gives 2.32 dB and 14.71 dB (10.05 dB at ss_hot) in the same
   testbenches, although it adds 10 fF to the base. The figures come from ``signoff sim`` of the stage1
   and stage2 testbenches with the resistor added, on the extracted layouts. Magic's own resistance
   extraction (``parasitics = "rc"``) could not stand in, because it split the ground net into pieces
   joined by resistors of 1e8 to 6e10 ohm and stage 2's gain fell to -4.5 dB.

S21 lost to the extracted capacitance
   With both revised stages extracted, the lowest in-band S21 of the block testbench fell by 2.9 dB at
   tt and 2.4 dB at ss_hot, to 14.39 dB there, while stage 2's own gain from col1 lost 0.2 dB. The rest
   was lost between rf_in and col1. Dropping one group of wiring capacitors from the extracted stage 1
   netlist raised the tt figure from 17.62 dB to 18.72 dB for emit and emit_dc, 18.16 dB for base_q
   and 17.74 dB for col, so the 221 fF across le cost the most. These figures come from ``signoff sim``
   of the stage1 and stage2 testbenches on copies of the configuration with the edited netlist
   (extracted layout). The match was then retuned against the extracted stages (Lg 1.42 nH, Le
   0.187 nH, Lc1 0.5 nH, Lc2 0.66 nH, Lo 0.59 nH), which gives the figures under Block rows.

Emit rail along the row
   The first drawing of the revised stage 1 joined the feet of the ballast strings on a Metal1 rail
   along the row, which put 158.9 fF from emit to gnd, against 139.4 fF once each foot has its own
   stack and Metal5 strap to the bypass capacitors (pex check of ``signoff run
   signoff/snowlark_core.toml``, extracted layout). Each foot now has its own strap.

Output capacitor joined below the TopMetal1 width
   The first drawing of the revised stage 2 met the smaller output capacitor with the collector's
   TopMetal1 strap over 0.2 um of its top plate, which left a notch narrower than 1.64 um (TM1.a). The
   capacitor now sits higher, and the strap ends at the middle of its top plate.

Base feed row too dense
   At a 1.0 um pitch the base feed segments broke the pSD, EXTBlock and SalBlock spacing rules. They
   are drawn at a 1.4 um pitch.

Metal5 wider than 30 um
   A single Metal5 sheet from the ground spine to the capacitor plates needed slots (Slt.c.M5), so the
   plates are tied to the spine by 8 um straps.

Mirror row implants
   The first mirror row failed DRC with 33 pSD.b and 64 TGO.f errors, because the pSD and ThickGateOx
   that each PCell draws around its own device left a 0.2 um gap between a mirror device and its cascode
   and a narrow sliver between neighbouring columns. One pSD and one ThickGateOx rectangle now cover the
   whole row.

Reference loop capacitors over the MIM area limit
   Each 10 pF reference loop capacitor (cap_cmim w = 82 um, l = 82 um) failed DRC with MIM.g, which
   allows at most 5625 um2 for one MIM device. Each is drawn as two 58 um plates in parallel (10.09 pF
   against 10.09 pF), and the netlist now lists the same two plates.

Decoupling strap beside a plate strap
   With the decoupling capacitors placed right after the mirror row, the Metal5 ground strap of the
   second one came down to the ground track 0.09 um beside the strap of a reference loop plate that
   rises to the same track, and DRC failed with M5.b. The decoupling capacitors now end flush with the
   right end of the plate row, so their straps lie well clear of the plate straps.
