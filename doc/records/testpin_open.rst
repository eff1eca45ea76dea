Test pin left open
==================

Made by ``make testpin-open``, which runs this command:

- ``signoff sim -j 2 signoff/snowlark.toml openpin --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0``

Every figure comes from the extracted core (stages and bias block), with the inductors and the
select logic as schematic. Forced means test_out held at vcc through the tester's 1 ohm, and open
means 1 Tohm in its place. The dc figures are read 3 us after a 1 us ramp of the rails, with the
stage selected from the start. An open pin takes no collector current, so the open replica's
current is its emitter current, the forced test_out current scaled by the drop from the emitter of
replica unit a to the switch.

Stage 1 selected
----------------

.. list-table::
   :header-rows: 1

   * - corner
     - test_out open (V)
     - replica VCE, forced / open (V)
     - replica VBE, forced / open (V)
     - replica current, forced / open (uA)
     - stage 1 current, forced / open (mA)
     - stage 1 VCE, forced / open (V)
   * - tt
     - 0.009
     - 0.381 / 0.007
     - 0.776 / 0.806
     - 121.6 / 2.46
     - 2.4379 / 2.4379
     - 0.379 / 0.379
   * - ss_hot
     - 0.011
     - 0.292 / 0.006
     - 0.689 / 0.699
     - 145.3 / 4.33
     - 2.9014 / 2.9007
     - 0.293 / 0.293
   * - ff_cold
     - 0.008
     - 0.557 / 0.007
     - 0.834 / 0.877
     - 104.9 / 1.38
     - 2.1103 / 2.1103
     - 0.553 / 0.553
   * - ss_cold
     - 0.009
     - 0.359 / 0.007
     - 0.841 / 0.871
     - 85.6 / 1.67
     - 1.7177 / 1.7177
     - 0.358 / 0.358
   * - ff_hot
     - 0.009
     - 0.288 / 0.006
     - 0.677 / 0.703
     - 179.4 / 3.80
     - 3.5859 / 3.5859
     - 0.285 / 0.285

Stage 2 selected
----------------

.. list-table::
   :header-rows: 1

   * - corner
     - test_out open (V)
     - replica VCE, forced / open (V)
     - replica VBE, forced / open (V)
     - replica current, forced / open (uA)
     - stage 2 current, forced / open (mA)
     - stage 2 VCE, forced / open (V)
   * - tt
     - 0.009
     - 0.384 / 0.007
     - 0.783 / 0.824
     - 151.6 / 2.47
     - 3.0379 / 3.0379
     - 0.380 / 0.380
   * - ss_hot
     - 0.010
     - 0.297 / 0.006
     - 0.698 / 0.722
     - 180.4 / 4.36
     - 3.5954 / 3.5936
     - 0.295 / 0.296
   * - ff_cold
     - 0.008
     - 0.559 / 0.007
     - 0.839 / 0.891
     - 131.5 / 1.39
     - 2.6501 / 2.6501
     - 0.553 / 0.553
   * - ss_cold
     - 0.008
     - 0.361 / 0.007
     - 0.846 / 0.885
     - 106.7 / 1.67
     - 2.1311 / 2.1311
     - 0.359 / 0.359
   * - ff_hot
     - 0.009
     - 0.293 / 0.006
     - 0.685 / 0.729
     - 223.7 / 3.82
     - 4.4877 / 4.4876
     - 0.285 / 0.285

S21 at 10 GHz
-------------

The mux is off with test_out forced in the reference case. The change is the largest of the two
selected cases against it.

.. list-table::
   :header-rows: 1

   * - corner
     - mux off (dB)
     - stage 1 selected, open (dB)
     - stage 2 selected, open (dB)
     - largest change (dB)
   * - tt
     - 18.876
     - 18.879
     - 18.879
     - 0.003
   * - ss_hot
     - 15.873
     - 15.873
     - 15.873
     - 0.000
   * - ff_cold
     - 19.406
     - 19.408
     - 19.408
     - 0.002
   * - ss_cold
     - 16.596
     - 16.597
     - 16.597
     - 0.001
   * - ff_hot
     - 19.734
     - 19.738
     - 19.738
     - 0.004

