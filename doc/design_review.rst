Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
Every finding below was worked analytically from the kit's model cards, and no simulation was
run for it. The runs named in the table confirmed or cleared the findings later. A second reading of
the plan (cases C1 to C4) was taken into the first circuit.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Lc1 and Lc2 return to one undecoupled vcc node behind 0.5 ohm and 0.3 nH of grid, so stage 2's
       swing reaches the interstage tank and the loop gain near the band exceeds 1.
     - blocking
     - Each stage has its own supply node (sup1, sup2) with 20 pF of cap_cmim and a 5 ohm rppd
       damping resistor from vcc.
     - sp at every corner and mux state through the grid model (``signoff run``); ``make r1``: S21 at
       10 GHz with grid inductance 0 and 0.3 nH, and a 1 mV vcc step at ff_cold with rf_in terminated,
       results in the R1 record.
   * - R2
     - PTAT-core npn13G2 at 2.0 to 2.8 V VCE on the hv PMOS mirror, above BVCEO, so avalanche makes
       the stage current follow vbias; hv devices beyond 3.0 V at vbias 3.6 V.
     - serious
     - sg13_hv_nmos cascodes hold every core npn13G2 below 1.2 V VCE, the PMOS mirror is cascoded and
       every hv device stays within 3.0 V. The PMOS VDB and VSB of 1.6 V is not met (well on vbias)
       and is held against the 12 V junction breakdown instead.
     - ``make r2``: vbias 3.0 to 3.6 V at -40, 27 and 125 C on ss, tt and ff with safe-operating-area
       warnings, results in the R2 record.
   * - R3
     - The test-pin budget of 2% systematic and 3% sigma fails the worst of 60 draws at a corner in
       about 21% of seed sets, and it left out the replica ballast's rppd mismatch.
     - serious
     - Ballast of 94 mV (3.6 VT) in four 4 um wide rppd segments per unit in stage, replica and
       reference alike; replica switch of 100 um so its on resistance is near 1% of the ballast. With
       le in the bypass branch only, no inductor resistance sits in the stage's dc path.
     - test_pin row at all five corners with 30 samples (``signoff run``). The 300-sample run at tt
       and ss_hot comes with corner closure.
   * - R4
     - The gain falls 3.8 to 5.2 dB from typical to ss_hot (gm, fT, detuning).
     - serious
     - Tanks damped to a q near 2 (rp in stage 1 and stage 2), peak frequency printed by sp, typical
       target 17 dB.
     - sp at ss_hot and ff_cold (``signoff run``). The corner targets of 12 dB come with corner
       closure.
   * - R5
     - VCE was checked cold, while VRE, the lc drop and the grid all grow hot, and the model is fitted
       only from 0.4 V.
     - serious
     - VCE budget of at least 0.28 V at ss_hot and ff_hot; the fitted-range limitation is recorded in
       the design notes.
     - ``make r5``: VCE and VBC of every stage and replica unit at each corner, in the R5 record.
   * - R6
     - A 10 us ramp with 10 GHz tones at 5 ps steps needs 2.5 million points, 83 minutes on one core.
     - serious
     - The function testbench ramps in 1 us, its tone is four PWL bursts of 3 ns with 5 ps points,
       and the step elsewhere is 1 ns. The tone testbench keeps a 2.5 ps step at every corner.
     - ``make r6``: time points and CPU time of the function testbench, in the R6 record.
   * - R7
     - No corner combined ff, 125 C and the top of the bias rail.
     - serious
     - Corner ff_hot (ff, 125 C, vcc 0.45 V, vbias 3.6 V, vdig 1.08 V, bcs) is in the limits.
     - Every row at ff_hot (``signoff run``).
   * - R8
     - The noise figure counted the noise of the 50 ohm load, so a matched 3 dB pad read 6 dB.
     - minor
     - The load is noiseless and the source resistor is silent in the deck, its 290 K noise being
       added by the measurement code, so the source sits at 290 K at every bench temperature.
     - pytest: a matched 3 dB pad reads 3.0 dB at 290 K and 3.75 dB at 398 K from ngspice runs, with
       the source noisy and with it silent.
   * - C1
     - Mismatch in the PTAT core can take S21 below 10 dB, since both stages copy one current and no
       row runs S21 with mismatch.
     - serious
     - The core's small side is several unit instances against N times as many. Project rows hold
       S21, K and the noise figure with 10 mismatch samples at every corner.
     - rows s21_band_mismatch, k_mismatch and nf_mismatch (``signoff run``).
   * - C2
     - The start-up row passes a core that never starts, because the final value was taken from the
       end of the transient.
     - serious
     - The intended currents come from the conducting operating point at the same conditions. The
       measurement fails the run when a current ends more than 5% from it or the core draws under
       1 uA.
     - startup row at its 24 combinations (``signoff run``); pytest cases of a core that never starts
       and one that ends 10% off.
   * - C3
     - K and delta of the whole amplifier can pass while the interstage oscillates.
     - serious
     - The sp testbench also cuts the interstage and counts encirclements of 1 by S33 S44 from 0.1 to
       40 GHz.
     - row interstage_loop at every corner and mux state (``signoff run``); pytest loops that do and do
       not encircle 1.
   * - C4
     - The test_sel pull-downs vanish once the flow's netlist replaces testsel.
     - serious
     - The pull-downs are a hand-written cell, selpull, beside the decoder in snowlark.
     - row open_select: both pins open, en1 and en2 below 10% of vdig at every corner.

Checked with no fault found
---------------------------

vbias arriving before vcc, test_sel floating or at 11, vdig absent, the unselected replica while the
tester forces test_out, the S21 shift from replica base current, power at typical, and gm over
temperature were worked through by hand and gave no failing case. The power, the mux shift and the
open-select case are now also held by rows.

Results of the review runs
--------------------------

Each record in doc/records names the run that made it. The figures of R1, R2, R5 and R6 are from the
schematic, those of R3 and R4 from the extracted core.

.. list-table::
   :header-rows: 1

   * - id
     - result
   * - R1
     - S21 at 10 GHz at tt is 17.089 dB with no grid inductance and 17.090 dB with 0.3 nH, so the
       grid moves it by far less than 0.2 dB. After a 1 mV step on vcc at ff_cold the ringing at rf_out
       falls below 1e-7 of its first 10 ns within 45 ns. K is above 3.9 at every corner and mux state.
   * - R2
     - Stage current moves by at most 0.03% from vbias 3.0 to 3.6 V at every process and temperature
       (block testbench with both stages as the load). The largest npn13G2 VCE in the bias block is
       0.87 V. ngspice's safe-operating-area check reports nothing for the OSDI MOS models, so the
       hv device voltages are measured by the testbench itself (largest VDS 2.35 V).
   * - R3
     - Over 300 mismatch samples the worst test-pin error is 4.73% at tt and 4.25% at ss_hot, with no
       sample beyond 8% and none failed (``make r3``). Measured by source at tt, the replica npn13G2
       area gives a sigma of 1.35% (stage 1) and 1.09% (stage 2), the bias block 0.47%, the stage
       npn13G2 area 0.36% and 0.66%, the rppd 0.11% and the switch nothing (``make testpin-budget``,
       schematic). Without mismatch the error is at most 0.79% over the five corners.
   * - R4
     - Band-minimum S21 is 18.16 dB at tt, 14.95 dB at ss_hot and 18.92 dB at ff_cold, a spread of
       3.97 dB over the five corners (``make characteristics``).
   * - R5
     - VCE is lowest at ff_hot (0.283 V in stage 2) and highest at ff_cold (0.56 V). The replica
       units sit within 3 mV of their stage's VCE. Row headroom holds 0.28 V at every corner.
   * - R6
     - The function testbench takes 14,619 time points and 97 s of CPU at tt, against 20,000 points
       and 3 minutes. With 2.5 ps burst points it took 24,811 points, because ngspice takes about four
       steps for each PWL segment inside a burst, so the bursts now have 5 ps points.

Review of the stage and bias revision
-------------------------------------

Closing the corners changed the architecture in seven ways: a replica of two half-current units, the
stage 1 ballast strings returned through Le, rsil tank damping, a stage 1 base stopper, separate supply
feeds for the two stages, a start-up branch with no off state, and reference units at 30 uA buffered by
a source follower. Each change was reviewed before it was merged by a reviewer who saw only the
specification and the changed plan, the first five in one review (S1 to S7) and the last two in a
second (B1 to B5). The reviewers worked by hand from the kit's model files and ran no simulation. Two
rule faults found while drawing the bias block are listed as D1 and D2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - rsil makes the passive-against-transistor crossings the extremes of tank damping: fast HBT with
       wcs resistors at 125 C is damped least (K), slow HBT with bcs resistors hot has the least gain.
     - serious
     - No change. The crossings were run and hold K and S21.
     - ``make crossings`` (record in doc/records).
   * - S2
     - K depends on what feeds vcc, because the stages couple through their supply nodes and the grid;
       only 0.3 nH was tested.
     - serious
     - Row k_supply_feed holds K with the rails fed through 0, 1 and 2 nH at tt, ff_hot and ff_cold,
       with the test mux off and on.
     - k_supply_feed (``signoff run``).
   * - S3
     - The plan's RX values (300 and 240 ohm) disagree with its own stage currents (1.6 and 2.0 mA).
     - minor
     - The plan's currents were stale. At 2.4 and 3.0 mA, RX is 299 and 239 ohm, and its length was set
       by simulation to null the error at tt.
     - test_pin row with 30 samples at every corner.
   * - S4
     - The test-pin budget of 3.5 sigma plus 2% exceeds the 7% target.
     - minor
     - Budget measured by source instead of estimated, and a 300-sample run at tt and ss_hot.
     - ``make testpin-budget`` and ``make r3`` (records in doc/records).
   * - S5
     - The base stopper adds 0.2 to 0.3 dB of noise figure that the noise budget does not carry.
     - minor
     - Accepted. The noise figure at tt is held by the stretch row nf_typical on the extracted core.
     - nf_10g and nf_typical (``signoff run``).
   * - S6
     - With cap_cmim at +-10% and rsil 1.49 times typical at ss_hot, a tank's Q reaches about 3 and the
       band edge loses more than the plan's 0.5 dB.
     - minor
     - Band-minimum S21 at ss_hot is held directly, with mismatch.
     - s21_band and s21_band_mismatch (``signoff run``).
   * - S7
     - Stage 2's VCE at ff_hot (0.286 V) leaves 6 mV over the 0.28 V floor, about 1.2 sigma of stage
       current.
     - minor
     - None yet. The headroom row holds the typical operating point, not its mismatch spread.
     - headroom (``signoff run``).
   * - B1
     - The reference loop (reference npn13G2, its cascode, the follower gate, the follower, bias1 and
       the reference base feed) may still oscillate with 10 pF at the follower gate, its second pole
       being the follower output against the 3 pF bias-line decoupling.
     - blocking
     - Bias-line decoupling cut to 2 pF and each follower loaded by an Nx = 3 core npn13G2 (15 uA).
       An ac loop gain at ff_cold, the worst corner, gave 60 degrees of phase margin at 2.65 MHz.
     - row reference_loop (ringing ratio of a current step at bias1, at most 0.2, about 47 degrees)
       at every corner.
   * - B2
     - With the core off and vbias above 3.4 V, kick rises near vbias, above the hv model's 3.0 V on
       the pull and sense devices.
     - minor
     - A clamp to base was tried and removed, because it left some mismatch samples without an
       operating point. A 100 ns vbias step to 3.6 V takes kick at most 2.17 V above base.
     - benches/blocks/bias_step.sp (block testbench, outside ci).
   * - B3
     - The reference ballast was sized from the ideal formula and left the stages about 4% low.
     - minor
     - Stage 1's reference ballast ends in a half segment (two in parallel), trimmed by simulation.
     - row core_op at every corner.
   * - B4
     - The stage-current sigma rose to 3.5 and 4.5% with the 30 uA references.
     - minor
     - None. The reference npn13G2's own area draw dominates, so larger mirror devices do not help.
     - s21_band_mismatch, k_mismatch, nf_mismatch and test_pin rows.
   * - B5
     - The recorded VDB exception named the pmos wells only.
     - minor
     - The design notes now name the follower, cascode-gate, core cascode and reference cascode nmos.
     - none (a recorded exception).
   * - D1
     - The 82 um reference loop capacitors break the kit's MIM.g area rule.
     - minor
     - Each is two 58 um plates in parallel.
     - drc of bias (``signoff run signoff/snowlark_core.toml``).
   * - D2
     - The reference base feeds matched the stages' only in sheet resistance.
     - minor
     - They are 80 and 100 segments of the stages' own base-feed resistors.
     - lvs of bias.

Corner closure, extraction and crossings
----------------------------------------

These faults were found while the corners were closed on the extracted core and while the range
crossings were run (``make crossings``, on the schematic and on the extracted core); X5 was found
later in the datasheet.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - The 1 ms ramp at ss_cold on the extracted core stopped with "timestep too small" at 0.71 ms, as
       the core came on.
     - minor (simulator)
     - The ramp testbench integrates with gear of order 2, which settles in 0 us at ss_cold and ff_hot.
       Steps of 0.1 us with trap gave the same result at a higher cost.
     - row startup_slow_ramp at ss_cold and ff_hot.
   * - X2
     - The schematic without wire loads has Rollett K of -0.32 at ff_hot and -0.50 with wcs passives
       and bcs transistors hot, near 4 GHz, where \|S11\| reaches 1. The extracted core gives 2.79
       and 2.26.
     - serious
     - Closed by F1 below, with stage 1's tank rebuilt around Lc1 of 0.3 nH and a drawn tank capacitor.
     - rows k_law_return, delta_law_return and loop_law_return on both views.
   * - X3
     - With wcs passives and bcs transistors cold the bare schematic misses S11 (-6.57 dB) and its
       operating point fails, while the extracted core gives -12.05 dB and converges.
     - minor
     - The operating point failed because the npn13G2 self-heating model returns nan near zero bias and
       ngspice's limiting function clears only the first nan of a run (design notes, Operating point).
       The testbenches take the solver path under which all of their decks converged. With Lg at
       1.62 nH the bare schematic gives S11 of -8.94 dB there, and its operating point converges.
     - ``make crossings`` on the committed circuit (record Range crossings). On the schematic the
       oppoint testbench at ss_cold and ff_hot, the test-pin testbench at ss_cold and one sp deck at
       the hot crossing (vcc at 0.15 V) still found no operating point there; those testbenches are
       not in the schematic configuration.
   * - X4
     - The stretch IIP3 is -21.5 dBm at ff_cold from the model, against -12 dBm.
     - minor (stretch)
     - None. Stage 1 alone gives -11.2 dBm there, so stage 2 would need +2.7 dBm at its input. Three
       stage 2 and interstage changes reached -21.0 dBm on the schematic (design notes, Model).
     - stretch row iip3 (printed by ``signoff run``).
   * - X5
     - The power testbench averaged before the ss_cold bias had settled, so the datasheet's lowest
       power read 10 % low in total and 12 % on vcc.
     - minor
     - Average from 5.5 to 6 us.
     - power testbench at each corner (record Characteristics).

Review of the stability plan
----------------------------

The changed plan (stability by design on both views, the output detector and the production test) was
read by one reviewer who had the specification and the plan only. Its findings D1 to D5 were worked by
hand from the plan and the kit's model cards, with no simulation. F1 and F2 came from a review of the
landed core by simulation. D1 and D2 belong to the output detector and the production test, which are
not built yet, and are listed here once they are closed.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - K above 1 rested on the inductor model's fixed series loss (q of 4 at 4 GHz) and about 34 fF of
       extracted base bus. With q held near 10 the landed core gave K of -0.80 at ff_hot extracted and
       -1.79 on the schematic, near 4 GHz.
     - serious
     - Stage 1's tank is Lc1 of 0.3 nH with a 0.34 pF tank capacitor (xct) in place of 0.5 nH, and Lg
       is 1.62 nH. K is at least 2.75 extracted and 1.42 on the schematic with every law and return
       scale at the five corners (design notes, Stability by design).
     - rows k_law_return, delta_law_return and loop_law_return in signoff/snowlark.toml and
       signoff/snowlark_schematic.toml; locked stability rows.
   * - F2
     - Stage 1's replica rx a third short, in the netlist and the layout, adds about 4% of systematic
       test-pin error at every corner, and the 30-sample row still passes at 7.4%.
     - serious
     - A row without mismatch holds the systematic error to 2% at every corner.
     - row test_pin_nominal in both configurations; planted fault tests/faults/replica_rx_short.patch.
   * - D3
     - Return inductance of a third of a unit row, swept 0 to 2 times, moves stage 1's input resistance
       from 34 to 66 ohm and S11 at a band edge to about -7 dB.
     - serious
     - Both stages return through wide Metal5 sheets to an emit port under the middle of the unit row,
       27.3 and 27.2 pH by the bar formula (``make returns``). The estimates are lret1 and lret2 in
       cells/snowlark.sp, scaled by lret, and stage 1's is folded into Le.
     - rows s21_return, s11_return, nf_return (lret 0 and 2, extracted) and the law rows (lret 0, 1, 2,
       both views). Worst S11 over the scale -7.89 dB (ss_hot, lret 0), S21 12.21 dB and noise figure
       4.25 dB (ss_hot, lret 2), extracted.
   * - D4
     - Neither the fixed series loss nor a spiral's law bounds the inductor loss at 4 GHz from below.
     - serious
     - cells/ind_q10.sp takes law 0 (fixed series r), 1 (spiral ladder) and 2 (q held near 10 from 2 to
       40 GHz), and the damping is sized with law 2.
     - tests/test_inductor.py prints each law's q at 1, 4, 10, 20 and 40 GHz against the model's
       comments; the law rows above.
   * - D5
     - The plan held the schematic to the limits in the same configuration as the extracted core, and
       two views double the transient load of CI.
     - serious
     - signoff/snowlark_schematic.toml holds the schematic to the specification's binding rows as
       project rows and does not include the locked file. The extracted core's test-pin samples come
       from an operating point in each select state, checked against the transient by the row
       test_pin_op.
     - both configurations in CI; the time of the whole run is in the README.

Review of the RF pins and better inductors
------------------------------------------

A fresh reviewer read the specification and the plan's sections on RF input protection, better
inductors and integration, with the kit's ESD and bondpad model cards and the layer stack. Its
figures were worked analytically from the model cards, and no simulation was run for it. The base-emitter
shunt and the pin shunt that the input match took afterwards went to a further reviewer (next section).
Rows E1, E2 and E5 are that review's findings; E6 and E7 were measured on the
circuit before the RF pins were built (extracted and bare schematic, ``make crossings`` and the law rows).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The ESD pair and an 80 um pad put about 0.1 pF on each RF pin, 160 ohm at 10 GHz in shunt with
       the 50 ohm port, which detunes the matches closed without them.
     - serious
     - Each pin carries rf_esd (drawn), and the benches place the pad (43.85 fF with 36.3 ohm, ``make
       pads``) scaled by pad. The input match took a base-emitter shunt of 40 fF and a pin shunt of
       21 fF, Lg 1.52 nH, Le 0.15 nH and Cin 0.93 pF.
     - rows s11_pad, s21_pad, s22_band, s22_pad, k_pad and nf_pad in both configurations; the
       extracted ESD load is the row esd_cap of signoff/snowlark_core.toml.
   * - E2
     - The pins are DC-blocked behind the diodes, so a source at 1.2 V DC pushes about 1 mA into the
       collector rail at 125 C.
     - serious
     - The datasheet gives each RF pin's DC window.
     - rows rf_pin_window and rf_pin_window_bias at ss_hot and ff_hot on both views: at most 1.055 uA
       at the window's ends, and no stage current moves by 1e-5 % (``signoff sim signoff/snowlark.toml
       rf_window --corner ss_hot,ff_hot --samples 0``).
   * - E5
     - The noise budget did not close with the ESD pair and the pad, and a lossless pad would hide the
       substrate's loss.
     - serious
     - The pad carries a series resistance for a q of 10 at 10 GHz.
     - row nf_pad; the typical noise figure with and without the pair and pad is in the design notes
       (RF pins).
   * - E6
     - With every inductor's loss halved, the emitter node's mode near 22 GHz fell to K of 0.46 on the
       extracted core (ff_cold, lret 2).
     - serious
     - qs 2 in cells/ind_q10.sp for the spiral and flat-q laws, held by rows.
     - rows k_better_return, delta_better_return and loop_better_return in both configurations; K at
       least 11.7 between 18 and 26 GHz on the extracted core (design notes, RF pins).
   * - E7
     - At the crossing of wcs passives and bcs transistors at 125 C, the bare schematic with law 2 and
       lret 0 gave K of 0.66 near 7 GHz.
     - serious
     - none by design. After the RF pins were built the crossing holds 1.45 on the schematic with
       the specified inductors.
     - ``make crossings`` (record Range crossings): 1.45 schematic and 3.02 extracted at qs 1; 0.25
       schematic at qs 2 (law 2, lret 0), listed in signoff/pending (hot_crossing_k).

Review of the input and output match
------------------------------------

A fresh reviewer read the specification and the plan with the match as built: the ESD pair, the pad
and a 21 fF pin shunt as the shunt arm at rf_in, a 40 fF base-emitter shunt from the base node
(ahead of the stopper) to stage 1's emitter with Le cut to 0.15 nH, a 67 fF shunt at rf_out and the
retuned interstage tank. The findings were worked analytically, and no simulation was run for them.
The runs in the last column were made afterwards. Those marked scan rewrote element values in copies
of the decks of ``signoff sim -j 4 CONFIG sp noise --corner tt,ss_hot,ff_cold,ff_hot,ss_cold --samples 0
--at law=0 --at qs=1 --at lret=1 --at pad=1 --at mux=0`` (design notes, RF pins).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The real part that the device presents falls with both the smaller Le and the added base-emitter
       capacitance (about 63 to 41 ohm by estimate), so the reason given for cutting Le, to hold the
       real part near 50 ohm, is backwards. The L-section wants about 44 ohm at pad 1.
     - minor
     - The design notes give the L-section as the reason. Le is not to be raised towards 50 ohm.
     - rows s11_band and s11_pad on both views at lret 0, 1 and 2.
   * - M2
     - The base-emitter shunt sits ahead of the stopper and bypasses about a third of its damping, so
       the 4 GHz mode and the emitter node's mode near 22 to 26 GHz may lose margin.
     - serious
     - none. On this circuit the shunt raises K: 30, 40, 50 and 60 fF gave 0.20, 0.53, 0.80 and 1.01
       on the bare schematic with law 2, qs 2 and lret 0 (scan). The sp testbench steps 0.1 GHz from
       0.1 to 40 GHz.
     - the law, better-inductor and pad rows on both views. Extracted, K is at least 11.7 from 18 to
       26 GHz with qs 2 (design notes, RF pins).
   * - M3
     - A 2 kV HBM zap at rf_in holds the pin near -4 V, and Cin's division against the base node can put
       about -3 V of reverse bias across stage 1's base-emitter junction (and across the detector's, at
       rf_out). Reverse base-emitter stress lowers beta.
     - serious
     - An HBM transient testbench at each RF pin that reads the lowest VBE of stage 1 and the voltage on
       each MIM capacitor. Not built.
     - listed in signoff/pending (esd_internal_stress).
   * - M4
     - The base-emitter shunt narrows the spread of the base-emitter reactance, but stage 1's Miller
       charge in weak saturation moves with vcc and temperature and is not narrowed.
     - minor
     - none. The S11 rows hold the specification's -7 dB at every corner, which spans vcc 0.45 to
       0.65 V and -40 to 125 C. The input admittance was not split into its two parts.
     - rows s11_band and s11_pad on both views; the plan's -9 dB stays in signoff/pending
       (target_s11_9db).
   * - M5
     - Behind a DC-blocked source a pin floats where the two diodes' leakages balance, not at 0 V. With
       vcc off, a DC-coupled source above about 0.5 V feeds vcc through the upper diode.
     - minor
     - The datasheet says both. The diodes' capacitance moves by a few fF between 0 V and half of vcc,
       inside the pad's range of 0 to 2.
     - the testbenches hold each pin at 0 V through its port; the floating state was not simulated.
   * - M6
     - The base-emitter shunt lowers the effective fT, so it is part of the noise match and not outside
       it, and the noise budget did not count it.
     - minor
     - none. The shunt costs 0.01 to 0.04 dB for each 10 fF (scan: 2.68, 2.69 and 2.70 dB at tt and 3.66,
       3.69 and 3.73 dB at ss_hot for 30, 40 and 50 fF, schematic).
     - row nf_pad; the plan's 4.2 dB at the worst corner stays in signoff/pending (target_nf_worst).
   * - M7
     - The 21 fF pin shunt hardly changes the shunt arm's spread and may be superfluous.
     - minor
     - Kept. Without it the schematic's S11 rose to -6.90 dB at ss_hot with pad 0, over the
       specification's -7 dB, and the extracted core's to -7.77 dB. It costs 0.05 dB of noise figure at
       tt (scan).
     - rows s11_band and s11_pad.
   * - M8
     - The test pin, S21, linearity, the shunts' bottom plates and the coupling from rf_out to rf_in
       through vcc were found to hold, within a few hundredths of a dB or a percent. The stretch IIP3
       row looked about 8 dB out of reach.
     - none
     - none
     - IIP3 stays in signoff/pending (iip3).
