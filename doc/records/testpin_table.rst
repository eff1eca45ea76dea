Test pin by select code
=======================

Made by ``make testpin-table``, which runs these commands:

- ``signoff sim -j 3 signoff/snowlark.toml select --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0``
- ``signoff sim -j 3 signoff/snowlark.toml select --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 30``

Every figure comes from the extracted core (stages and bias block), with the inductors and the
select logic as schematic. test_out is forced to vcc through 1 ohm, as the tester does.
test_sel[1:0] is driven through 100 ohm with 1 ns edges and steps to 01, 10, 00 and 11 at 5, 10, 15
and 20 us, after the rails have ramped in 1 us. Each reading is the average over the last 0.5 us of
its code, and the current into test_out is positive.

Readings
--------

.. list-table::
   :header-rows: 1

   * - corner
     - 00 (nA)
     - 01 (uA)
     - stage 1 (mA)
     - error 1 (%)
     - 10 (uA)
     - stage 2 (mA)
     - error 2 (%)
     - 11 (nA)
   * - tt
     - 5.96
     - 121.58
     - 2.4547
     - -0.94
     - 151.62
     - 3.0379
     - -0.18
     - 5.88
   * - ss_hot
     - 39.1
     - 145.31
     - 2.9163
     - -0.35
     - 180.41
     - 3.5956
     - +0.35
     - 39.1
   * - ff_cold
     - 1.58
     - 104.95
     - 2.1278
     - -1.36
     - 131.45
     - 2.6501
     - -0.79
     - 1.19
   * - ss_cold
     - 1.02
     - 85.65
     - 1.7286
     - -0.91
     - 106.67
     - 2.1312
     - +0.10
     - 0.564
   * - ff_hot
     - 1.22e+03
     - 179.43
     - 3.6134
     - -0.69
     - 223.68
     - 4.4880
     - -0.32
     - 1.22e+03

The error is 20 times the test_out current over the selected stage's current, less one.
A stage current moves with the select code by at most 0.011% (ss_hot).

Mismatch
--------

30 mismatch samples with the fixed seeds of ``signoff sim``. Typical is the run without
mismatch. The lowest and highest sample are given beside the mean and three sigma of the samples.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - samples
     - lowest (uA)
     - typical (uA)
     - highest (uA)
     - mean and 3 sigma (uA)
     - sigma (uA)
     - error, lowest to highest (%)
   * - tt
     - 00
     - 30 of 30
     - 0.0057
     - 0.0060
     - 0.0062
     - 0.0056 to 0.0063
     - 0.0001
     -
   * - tt
     - 01
     - 30 of 30
     - 113.88
     - 121.58
     - 128.54
     - 108.56 to 132.76
     - 4.03
     - -2.65 to +1.34
   * - tt
     - 10
     - 30 of 30
     - 138.78
     - 151.62
     - 160.06
     - 134.15 to 166.08
     - 5.32
     - -4.03 to +3.21
   * - tt
     - 11
     - 30 of 30
     - 0.0056
     - 0.0059
     - 0.0061
     - 0.0055 to 0.0062
     - 0.0001
     -
   * - ss_hot
     - 00
     - 30 of 30
     - 0.0355
     - 0.0391
     - 0.0419
     - 0.0335 to 0.0444
     - 0.0018
     -
   * - ss_hot
     - 01
     - 30 of 30
     - 136.99
     - 145.31
     - 152.60
     - 130.96 to 157.55
     - 4.43
     - -2.11 to +1.67
   * - ss_hot
     - 10
     - 30 of 30
     - 165.50
     - 180.41
     - 189.85
     - 160.38 to 196.92
     - 6.09
     - -2.97 to +3.72
   * - ss_hot
     - 11
     - 30 of 30
     - 0.0355
     - 0.0391
     - 0.0419
     - 0.0335 to 0.0444
     - 0.0018
     -
   * - ff_cold
     - 00
     - 30 of 30
     - 0.0015
     - 0.0016
     - 0.0016
     - 0.0015 to 0.0016
     - 0.0000
     -
   * - ff_cold
     - 01
     - 30 of 30
     - 98.01
     - 104.95
     - 111.22
     - 93.39 to 114.87
     - 3.58
     - -3.22 to +0.99
   * - ff_cold
     - 10
     - 30 of 30
     - 120.40
     - 131.45
     - 138.87
     - 116.32 to 144.02
     - 4.62
     - -4.75 to +2.51
   * - ff_cold
     - 11
     - 30 of 30
     - 0.0012
     - 0.0012
     - 0.0012
     - 0.0011 to 0.0012
     - 0.0000
     -
   * - ss_cold
     - 00
     - 30 of 30
     - 0.0010
     - 0.0010
     - 0.0010
     - 0.0010 to 0.0010
     - 0.0000
     -
   * - ss_cold
     - 01
     - 30 of 30
     - 80.07
     - 85.65
     - 90.64
     - 76.29 to 93.67
     - 2.90
     - -2.63 to +1.34
   * - ss_cold
     - 10
     - 30 of 30
     - 97.48
     - 106.67
     - 112.72
     - 94.21 to 117.01
     - 3.80
     - -3.83 to +3.55
   * - ss_cold
     - 11
     - 30 of 30
     - 0.0006
     - 0.0006
     - 0.0006
     - 0.0006 to 0.0006
     - 0.0000
     -
   * - ff_hot
     - 00
     - 30 of 30
     - 1.1796
     - 1.2237
     - 1.2571
     - 1.1505 to 1.2852
     - 0.0224
     -
   * - ff_hot
     - 01
     - 30 of 30
     - 168.28
     - 179.43
     - 189.87
     - 160.54 to 195.63
     - 5.85
     - -2.42 to +1.67
   * - ff_hot
     - 10
     - 30 of 30
     - 205.05
     - 223.68
     - 235.90
     - 198.27 to 244.65
     - 7.73
     - -4.16 to +3.09
   * - ff_hot
     - 11
     - 30 of 30
     - 1.1796
     - 1.2237
     - 1.2571
     - 1.1505 to 1.2852
     - 0.0224
     -

Over these corners and their samples, code 01 reads from 80.1 to 189.9 uA and
code 10 from 97.5 to 235.9 uA, and the error stays within 4.75%.

Settling
--------

Time from the select edge until the test_out current stays within 1% (and 0.1%) of its final
reading. For the change to 00 the band is 1% (and 0.1%) of the reading that it leaves, because the
final current is leakage.

.. list-table::
   :header-rows: 1

   * - corner
     - 00 to 01, 1% / 0.1% (ns)
     - 01 to 10 (ns)
     - 10 to 00 (ns)
   * - tt
     - 10.9 / 140
     - 4.3 / 144
     - 4.1 / 25
   * - ss_hot
     - 3.2 / 283
     - 62.1 / 324
     - 5.2 / 22
   * - ff_cold
     - 9.2 / 64
     - 4.0 / 53
     - 3.5 / 22
   * - ss_cold
     - 12.1 / 164
     - 5.7 / 168
     - 4.9 / 28
   * - ff_hot
     - 7.7 / 121
     - 2.1 / 127
     - 3.7 / 11

The slowest corner is ss_hot, where the reading is within 1% after 62.1 ns and within 0.1% after 324 ns.

Over the 150 mismatch samples the reading is within 1% after at most 73.2 ns (ss_hot sample 11)
and within 0.1% after at most 341 ns (ss_hot sample 11).

