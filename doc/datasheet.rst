snowlark datasheet
==================

Description
-----------

snowlark is an X-band low-noise amplifier hard macro on IHP SG13G2 for the receive path of a radar or
satellite transceiver. It gives at least 10 dB of gain from 9.5 to 10.5 GHz from a 0.5 V collector
rail, from -40 to 125 C. Two npn13G2 common-emitter stages run in weak saturation, with VCE near 0.4 V
and their base-collector junctions slightly forward. A self-biased PTAT mirror on the 3.3 V bias rail
sets both stage currents, so gm, and with it the gain, stays flat over temperature. A test mux puts a
1:20 replica of either stage's collector current on the test_out pin, so a tester reads both bias
currents at DC without RF probing.

Stage 1 has inductive emitter degeneration (Le) and an L-section input match. Its series arm is Cin
and Lg, and its shunt arm at rf_in is the ESD pair, the pad and a 21 fF pin shunt (Cpin). A 40 fF
base-emitter shunt (Cex) halves the spread of the input reactance over the corners, so S11 holds with
the ESD pair and the pad in place. A cap_cmim series arm and shunt arm couple stage 1 to stage 2, whose output match (Co,
Lo and a 6.7 um output shunt Csh at rf_out) sets S22. Stage 1's tank is Lc1 with a 0.27 pF capacitor
(Ct), sized so that the amplifier stays stable below the band whatever the inductors' loss there.
Cpin, Cex and Ct are drawn in lna_stage1 and Csh in lna_stage2. The five inductors are lumped models
with a Q of 10 at 10 GHz and lie outside the drawn core, which they meet at labelled pins.

Block diagram
^^^^^^^^^^^^^

::

   rf_in -+- Cin - Lg -+- Rstop -+- stage 1 -+- Lc1 - sup1        sup2 - Lc2 -+- Co - Lo -+- rf_out
          |            |         |  20 units |                                |           |
     ESD pair, Cpin    Cex to emit1          Ct to gnd                        |           Csh, ESD pair
                bias1 - RB ------+  ballast strings || Ce, Lret1, Le to gnd   |
                                             +- Cc -+- Rs - stage 2 ----------+
                                                    Ci     20 units, ballast strings || Ce, Lret2 to gnd
                                               bias2 - RB --+

   sup1, sup2     own 20 pF decoupling, fed from vcc through 5 ohm and 3.3 ohm
   bias (vbias)   PTAT core of 4 and 32 units with an rppd reference, hv nMOS cascodes, cascoded
                  hv PMOS mirror, start-up path, one 30 uA reference unit and hv nMOS follower
                  for each stage
   replica k      two half-current units inside stage k's row, bases through 20 RB, emitters
                  through their ballast strings to an sg13_lv switch, collectors to test_out
   testsel        test_sel[1:0] to en1, en2 and en3 (vdig), with pull-downs outside the decoder

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - description
   * - rf_in
     - RF input
     - 50 ohm, 2 kV ESD pair to vcc and gnd, DC-blocked behind the pair
   * - rf_out
     - RF output
     - 50 ohm, 2 kV ESD pair to vcc and gnd, DC-blocked behind the pair
   * - vcc
     - supply
     - collector rail of both stages
   * - vbias
     - supply
     - bias rail, sg13_hv devices only
   * - vdig
     - supply
     - test-mux logic and replica switch gates
   * - gnd
     - ground
     - emitters, substrate and logic ground
   * - test_sel0, test_sel1
     - static digital input (vdig CMOS)
     - test-mux select, pulled down inside, so an open pin reads 0
   * - test_out
     - analog output
     - collector current of the selected replica; forced to vcc by the tester

RF pins
~~~~~~~

Each RF pin carries the kit's diodevss_2kv to gnd and diodevdd_2kv to vcc, 58 fF at tt from the diode
models and 86 fF with the drawn block's wiring. The RF reference planes of every S-parameter and noise
figure in this datasheet are the chip's pads: an 80 um TopMetal2 bondpad at each pin, modelled as
43.85 fF to the substrate in series with 36.3 ohm (``make pads``), and held from 0 to 2 times that
estimate by the rows with pad. rf_out without a pad (pad 0) is its on-chip use.

The pins are DC-blocked behind the diodes, so the source and load must hold each pin inside its DC
window. From the model cards the diodes conduct 1 uA near 0.64 to 0.67 V forward at 27 C and 0.44 to
0.48 V at 125 C, so with vcc at 0.45 V a pin must stay between -0.44 V and +0.93 V at 125 C. A
DC-grounded antenna path is inside the window. Behind a DC-blocked source or load a pin floats where
the two diodes' leakage currents balance (near half of vcc by estimate), which moves their capacitance by a
few fF and was not simulated. With vcc off, a DC-coupled source above about 0.5 V feeds vcc through
the upper diode. The vcc-to-gnd rail clamp and the HBM qualification belong to the chip.

The rows rf_pin_window and rf_pin_window_bias hold one pin at a time at the window's ends through a
source, with the other pin on 50 ohm, at ss_hot and ff_hot. The table gives the extracted view from
``signoff sim signoff/snowlark.toml rf_window --corner ss_hot,ff_hot --samples 0``. The same command
on signoff/snowlark_schematic.toml gives the same pin currents on the schematic. rf_in and rf_out draw
the same currents. The current is counted into the pin, and the changes are taken against the same
pin at 0 V.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ff_hot
     - limit
   * - pin current at -0.44 V
     - -0.913 uA
     - -0.913 uA
     -
   * - pin current at +0.93 V
     - 1.032 uA
     - 1.055 uA
     -
   * - largest pin current at either end
     - 1.032 uA
     - 1.055 uA
     - at most 2 uA
   * - largest change of either stage current
     - below 1e-5 %
     - below 1e-5 %
     - at most 1 %
   * - largest change of either stage's VCE
     - 0.51 uV
     - 0.53 uV
     -

Operating ranges
----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
   * - vcc
     - 0.45 V
     - 0.5 V
     - 0.65 V
   * - vbias
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vdig
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - frequency band
     - 9.5 GHz
     -
     - 10.5 GHz
   * - source and load impedance
     -
     - 50 ohm
     -

The rails may come up in any order. Both stage currents settle within 2 us of the end of a rail ramp
of 10 us or 1 ms, and within 2 us of vbias returning from a dip to 1.5, 0.8 or 0 V (design notes,
Start-up).

Corners
^^^^^^^

Minimum and maximum figures below are over these five corners. Resistor, capacitor and HBT corners are
the kit's wcs and bcs.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vcc (V)
     - vbias (V)
     - vdig (V)
     - temperature (C)
     - passives and HBT
   * - tt
     - typical
     - 0.50
     - 3.3
     - 1.20
     - 27
     - typical
   * - ss_hot
     - slow
     - 0.45
     - 3.0
     - 1.08
     - 125
     - wcs
   * - ff_cold
     - fast
     - 0.65
     - 3.6
     - 1.32
     - -40
     - bcs
   * - ss_cold
     - slow
     - 0.45
     - 3.0
     - 1.08
     - -40
     - wcs
   * - ff_hot
     - fast
     - 0.45
     - 3.6
     - 1.08
     - 125
     - bcs

Electrical characteristics
--------------------------

Figures are the lowest and highest over the five corners, and typical is tt. The source column names
the view that was simulated and the run, and the runs and their records are listed below the table.
The RF figures are at the default point of each corner (pad 1, lret 1, law 0, qs 1, test mux off).

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
     - unit
     - specification
     - source
   * - S21, lowest from 9.5 to 10.5 GHz
     - 13.38 (ss_hot)
     - 16.71
     - 17.68 (ff_cold)
     - dB
     - at least 10
     - extracted, characteristics
   * - S21 at 10 GHz
     - 14.39 (ss_hot)
     - 17.34
     - 18.21 (ff_hot)
     - dB
     -
     - extracted, characteristics
   * - S11, highest from 9.5 to 10.5 GHz
     -
     - -13.94
     - -8.92 (ss_hot)
     - dB
     - at most -7
     - extracted, characteristics
   * - S22, highest from 9.5 to 10.5 GHz
     -
     - -16.80
     - -13.55 (ss_hot)
     - dB
     -
     - extracted, characteristics
   * - noise figure at 10 GHz, 50 ohm source
     - 2.45 (ff_cold)
     - 3.10
     - 4.27 (ss_hot)
     - dB
     - at most 5.0 (3.5 at tt, stretch)
     - extracted, characteristics
   * - Rollett K, lowest from 0.1 to 40 GHz
     - 5.19 (ff_hot)
     - 7.19
     -
     -
     - above 1
     - extracted, characteristics
   * - \|delta\|, highest from 0.1 to 40 GHz
     -
     - 0.990
     - 0.991 (ff_cold)
     -
     - below 1
     - extracted, characteristics
   * - IIP3 at 10 GHz
     - -20.7 (ff_cold)
     - -17.1
     -
     - dBm
     - at least -12 (stretch)
     - minimum: model, model sweep; typical: extracted, two-tone transient
   * - S21 change at 10 GHz with the test mux on
     -
     - 0.0021
     - 0.0026 (ff_cold)
     - dB
     - at most 0.2
     - extracted, characteristics
   * - stage 1 collector current
     - 1.73 (ss_cold)
     - 2.45
     - 3.61 (ff_hot)
     - mA
     -
     - extracted, r5
   * - stage 2 collector current
     - 2.13 (ss_cold)
     - 3.04
     - 4.49 (ff_hot)
     - mA
     -
     - extracted, r5
   * - lowest stage VCE
     - 0.287 (ff_hot)
     - 0.381
     -
     - V
     -
     - extracted, r5
   * - total power, test mux off
     - 2.05 (ss_cold)
     - 3.23
     - 4.43 (ff_hot)
     - mW
     - at most 5 at tt
     - extracted, characteristics
   * - power on vcc
     - 1.74 (ss_cold)
     - 2.75
     - 3.65 (ff_hot)
     - mW
     -
     - extracted, characteristics
   * - power on vbias
     - 0.31 (ss_cold)
     - 0.48
     - 0.78 (ff_hot)
     - mW
     -
     - extracted, characteristics
   * - test-pin error against 1/20 of the stage current, 300 samples
     - -4.73
     - -0.3
     - 4.73
     - %
     - within 10
     - extracted, r3 (tt and ss_hot)

.. list-table:: Runs
   :header-rows: 1

   * - run
     - command
     - record
   * - characteristics
     - ``make characteristics``: ``signoff sim signoff/snowlark.toml sp noise power mux --corner C --samples 0``
       at each corner
     - doc/records/characteristics.rst
   * - r5
     - ``make r5``: ``signoff sim signoff/snowlark.toml oppoint --corner C`` at each corner
     - doc/records/r5_operating_points.rst
   * - model sweep
     - ``make model-sweep``: ``signoff sim signoff/snowlark.toml model --corner C`` at each corner and
       at tt over temperature and rail
     - doc/records/model_sweep.rst
   * - two-tone transient
     - ``make twotone``
     - doc/records/twotone.rst
   * - r3
     - ``make r3``: ``signoff sim signoff/snowlark.toml testpin --corner tt,ss_hot --samples 300``, made
       on an earlier circuit (before the emitter returns and the RF pins) and not yet made again
     - doc/records/r3_testpin.rst

The pads and the drawn emitter return move the noise figure at 10 GHz as follows (characteristics,
extracted). The S-parameters at these points are not in the record.

.. list-table::
   :header-rows: 1

   * - corner
     - pad 0 / 1 / 2 (dB)
     - lret 0 / 1 / 2 (dB)
   * - tt
     - 2.95 / 3.10 / 3.27
     - 2.93 / 3.10 / 3.30
   * - ss_hot
     - 4.16 / 4.27 / 4.42
     - 4.13 / 4.27 / 4.44
   * - ff_cold
     - 2.30 / 2.45 / 2.62
     - 2.28 / 2.45 / 2.67
   * - ss_cold
     - 2.81 / 2.91 / 3.04
     - 2.76 / 2.91 / 3.10
   * - ff_hot
     - 3.36 / 3.53 / 3.73
     - 3.36 / 3.53 / 3.74

The stretch IIP3 of -12 dBm is not met at tt, where the two-tone transient of the whole circuit gives
-17.1 dBm and the model -17.5 dBm (two-tone transient). Over the operating range the model's lowest
IIP3 is -20.7 dBm, at the ff_cold corner's process (model sweep). The model sweep record holds the
lowest figure of each process only, and the model bench's IIP3 at each corner's own point was not made
again on the present circuit, so the table gives no maximum. The extracted core holds capacitance only,
so these figures leave out the resistance of the wiring.

Typical curves
--------------

S-parameters at the five corners, test mux off (extracted core, ``make plots`` from the Touchstone
files of ``make touchstone``):

.. image:: plots/sparameters.png

Noise figure from 8 to 12 GHz at the five corners (extracted core, ``make nf-curve``, recorded in
doc/records/nf_curve.rst). Its highest figure from 9.5 to 10.5 GHz is 3.15 dB at tt and 4.44 dB at
ss_hot.

.. image:: plots/noise_figure.png

S21 and noise figure at 10 GHz and IIP3 against temperature and collector rail, from the model fitted
at each corner, with transistor points of the extracted core at tt (``make model-sweep``):

.. image:: plots/model_sweep.png

Over -40 to 125 C and a collector rail of 0.45 to 0.65 V the model gives S21 at 10 GHz from 14.56 dB
(ss_hot process) to 20.34 dB (ff_hot process), a noise figure of at most 4.26 dB (ss_hot process) and
an IIP3 of at least -20.7 dBm (ff_cold process) (``make model-sweep``, model). Against the whole
extracted circuit at tt the model's S21 is 0.26 to 0.48 dB high, and 0.73 dB at -40 C and 0.65 V and
1.22 dB at 125 C and 0.45 V, so it is optimistic at every point. At the same points its noise figure
is within 0.11 dB and its IIP3 within 1.1 dB of a model fitted at the point itself.

The Touchstone files of ``make touchstone`` (doc/touchstone) hold the S-parameters of the extracted core
from 0.1 to 40 GHz at each corner, with the test mux off.

Test pin
--------

The test pin reads each stage's bias current at DC. With test_sel at 01 the replica of stage 1
conducts, with 10 the replica of stage 2, and with 00 or 11 neither. Each replica is two units inside
its stage's row at half a unit's current, so it carries 1/20 of its stage's collector current when its
collector sits at the stage's own VCE, which the tester gives it by forcing test_out to vcc.

.. list-table::
   :header-rows: 1

   * - test_sel1, test_sel0
     - selected
     - test_out current
   * - 0, 0
     - none
     - leakage only
   * - 0, 1
     - stage 1
     - stage 1 collector current / 20
   * - 1, 0
     - stage 2
     - stage 2 collector current / 20
   * - 1, 1
     - none
     - leakage only

Expected readings
^^^^^^^^^^^^^^^^^

Readings are the current into test_out with the pin forced to vcc, at each corner's rails and
temperature (``make testpin-table``, extracted core, recorded under Test pin by select code). Typical
is the run without mismatch. The limits are typical plus and minus 10%. At every corner all 30
mismatch samples lie within -8.6% and +6.0% of typical, but the three-sigma band of the samples reaches
-11.7% (stage 2 at ss_cold) and +9.7%, so these limits carry no guard band for mismatch. The limits
bound the stage current itself, of which the reading is 1/20. The reading's own error against its
stage is at most 4.75% in those 150 samples, and at most 5.15% over 300 samples at tt and ss_hot
(``make r3``, extracted core).

.. list-table::
   :header-rows: 1

   * - corner
     - 01, typical (uA)
     - 01, limits (uA)
     - 10, typical (uA)
     - 10, limits (uA)
     - 00 and 11, typical (uA)
   * - tt
     - 121.6
     - 109.4 to 133.7
     - 151.6
     - 136.5 to 166.8
     - 0.006
   * - ss_hot
     - 145.3
     - 130.8 to 159.8
     - 180.4
     - 162.4 to 198.5
     - 0.039
   * - ff_cold
     - 105.0
     - 94.5 to 115.4
     - 131.4
     - 118.3 to 144.6
     - 0.0016
   * - ss_cold
     - 85.7
     - 77.1 to 94.2
     - 106.7
     - 96.0 to 117.3
     - 0.001
   * - ff_hot
     - 179.4
     - 161.5 to 197.4
     - 223.7
     - 201.3 to 246.0
     - 1.22

The readings follow the stage currents, which rise with absolute temperature (PTAT) and fall with the
rppd sheet resistance, so a tester at 27 C and typical rails uses the tt row.

Tester procedure
^^^^^^^^^^^^^^^^

1. Power vcc, vbias and vdig inside their operating ranges, and wait 5 us for the bias to start.
2. Force test_out to vcc with a source that can source at least 300 uA, and measure its current.
3. Set test_sel to 00 and read the leakage reading.
4. Set test_sel to 01, wait at least 1 us, and read stage 1's reading.
5. Set test_sel to 10, wait at least 1 us, and read stage 2's reading.
6. Set test_sel to 00 again, so that the mux is off for the RF test and in the application.
7. Compare each reading with the limits for the tester's temperature and rails.

The reading settles within 1% of its final value 62 ns after a select edge and within 0.1% after
325 ns at the slowest corner, ss_hot (``make testpin-table``, extracted core), so 1 us leaves a wide
margin. The 00 and 11 readings are leakage, at most 1.26 uA (ff_hot, 125 C, with mismatch), and a
reading above 5 uA means a replica switch or the select logic conducts when it
should not.

A stage reading below its limit points to a weak or open stage or bias path (a low reference current,
an open base feed, a short to gnd in the emitter path). A reading above its limit points to excess
bias (a high reference current or a shorted ballast). Equal deviations of both readings point to the
bias block, one deviating alone to its stage. A reading within the limits does not show that the RF
path works, because the replica does not carry the signal.

Application
^^^^^^^^^^^

In the application test_out is tied to vcc and test_sel is left open or tied to gnd, so the mux is off
and the amplifier does not depend on vdig. With the mux on, S21 at 10 GHz moves by at most 0.0026 dB
(ff_cold, ``make characteristics``, extracted core).

If a stage is selected while test_out is left open, the replica's collector falls to about 10 mV, so
the replica saturates and carries 1.4 to 4.4 uA instead of its 86 to 224 uA. The stage itself does not
notice: its current moves by at most 0.05% (ss_hot), its VCE by at most 1 mV, and S21 at 10 GHz by at
most 0.004 dB (``make testpin-open``, extracted core, every corner). An open test_out is therefore
harmless, and reads as a failed part at the tester.

Layout
------

.. image:: plots/layout.png

Stage 1, stage 2 and the bias block, drawn by layout/stage.py and layout/bias.py
(``make layout-plot``). Each block passes the kit's DRC deck with no error and matches its netlist in
LVS (``signoff run signoff/snowlark_core.toml``).

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - area (um2)
   * - lna_stage1
     - 309.0 by 171.4
     - 52,963
   * - lna_stage2
     - 309.0 by 168.9
     - 52,196
   * - bias
     - 248.6 by 202.1
     - 50,248
   * - drawn core
     -
     - 155,407

The five inductors are not part of the drawn core. Their values are Lg 1.52 nH, Le 0.15 nH, Lc1 0.3 nH,
Lc2 0.58 nH and Lo 0.59 nH (cells/snowlark.sp), each with a Q of 10 at 10 GHz. The amplifier is stable with a fixed series
loss, with a spiral's loss and with Q held near 10 from 2 to 40 GHz (the three laws of cells/ind_q10.sp),
so the inductors need only meet Q of 10 at 10 GHz. Le's value includes the 27.3 pH of stage 1's
drawn emitter return, and stage 2's drawn return adds 27.2 pH from its emitters to gnd (design notes,
Return inductance).
