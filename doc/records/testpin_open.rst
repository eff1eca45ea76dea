Test pin left open
==================

Made by ``make testpin-open``, which runs this command:

- ``signoff sim -j 3 signoff/snowlark.toml openpin --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0``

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
     - 2.4547 / 2.4547
     - 0.382 / 0.382
   * - ss_hot
     - 0.011
     - 0.292 / 0.006
     - 0.689 / 0.699
     - 145.3 / 4.33
     - 2.9163 / 2.9156
     - 0.297 / 0.297
   * - ff_cold
     - 0.008
     - 0.557 / 0.007
     - 0.834 / 0.877
     - 104.9 / 1.38
     - 2.1278 / 2.1278
     - 0.556 / 0.556
   * - ss_cold
     - 0.009
     - 0.359 / 0.007
     - 0.841 / 0.871
     - 85.6 / 1.67
     - 1.7286 / 1.7286
     - 0.360 / 0.360
   * - ff_hot
     - 0.009
     - 0.288 / 0.006
     - 0.677 / 0.703
     - 179.4 / 3.80
     - 3.6134 / 3.6134
     - 0.289 / 0.289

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
     - 0.381 / 0.381
   * - ss_hot
     - 0.010
     - 0.297 / 0.006
     - 0.698 / 0.722
     - 180.4 / 4.36
     - 3.5956 / 3.5938
     - 0.297 / 0.297
   * - ff_cold
     - 0.008
     - 0.559 / 0.007
     - 0.839 / 0.891
     - 131.5 / 1.39
     - 2.6501 / 2.6501
     - 0.554 / 0.554
   * - ss_cold
     - 0.008
     - 0.361 / 0.007
     - 0.846 / 0.885
     - 106.7 / 1.67
     - 2.1312 / 2.1311
     - 0.360 / 0.360
   * - ff_hot
     - 0.009
     - 0.293 / 0.006
     - 0.685 / 0.729
     - 223.7 / 3.82
     - 4.4880 / 4.4879
     - 0.287 / 0.287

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
     - 17.345
     - 17.347
     - 17.347
     - 0.002
   * - ss_hot
     - 14.392
     - 14.391
     - 14.391
     - 0.001
   * - ff_cold
     - 17.975
     - 17.977
     - 17.977
     - 0.002
   * - ss_cold
     - 15.138
     - 15.139
     - 15.139
     - 0.001
   * - ff_hot
     - 18.212
     - 18.215
     - 18.215
     - 0.003

