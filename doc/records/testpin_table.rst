Test pin by select code
=======================

Made by ``make testpin-table``, which runs these commands:

- ``signoff sim -j 2 signoff/snowlark.toml select --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0``
- ``signoff sim -j 2 signoff/snowlark.toml select --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 30``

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
     - 2.4379
     - -0.25
     - 151.62
     - 3.0379
     - -0.18
     - 5.88
   * - ss_hot
     - 39.1
     - 145.31
     - 2.9014
     - +0.17
     - 180.41
     - 3.5954
     - +0.36
     - 39.1
   * - ff_cold
     - 1.57
     - 104.95
     - 2.1103
     - -0.54
     - 131.45
     - 2.6501
     - -0.79
     - 1.19
   * - ss_cold
     - 1.02
     - 85.65
     - 1.7177
     - -0.28
     - 106.67
     - 2.1311
     - +0.11
     - 0.562
   * - ff_hot
     - 1.22e+03
     - 179.43
     - 3.5859
     - +0.07
     - 223.68
     - 4.4877
     - -0.31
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
     - 0.0057 to 0.0063
     - 0.0001
     -
   * - tt
     - 01
     - 30 of 30
     - 114.09
     - 121.58
     - 128.29
     - 110.59 to 132.41
     - 3.64
     - -2.19 to +2.84
   * - tt
     - 10
     - 30 of 30
     - 142.05
     - 151.62
     - 160.90
     - 137.21 to 165.10
     - 4.65
     - -2.92 to +1.64
   * - tt
     - 11
     - 30 of 30
     - 0.0056
     - 0.0059
     - 0.0061
     - 0.0056 to 0.0063
     - 0.0001
     -
   * - ss_hot
     - 00
     - 30 of 30
     - 0.0353
     - 0.0391
     - 0.0414
     - 0.0343 to 0.0439
     - 0.0016
     -
   * - ss_hot
     - 01
     - 30 of 30
     - 137.15
     - 145.31
     - 152.69
     - 133.17 to 157.21
     - 4.01
     - -1.65 to +2.86
   * - ss_hot
     - 10
     - 30 of 30
     - 169.38
     - 180.41
     - 190.97
     - 164.03 to 195.76
     - 5.29
     - -2.29 to +2.16
   * - ss_hot
     - 11
     - 30 of 30
     - 0.0353
     - 0.0391
     - 0.0414
     - 0.0343 to 0.0439
     - 0.0016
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
     - 98.34
     - 104.95
     - 110.89
     - 95.29 to 114.48
     - 3.20
     - -2.62 to +2.70
   * - ff_cold
     - 10
     - 30 of 30
     - 123.14
     - 131.45
     - 139.43
     - 118.92 to 143.19
     - 4.05
     - -3.48 to +1.00
   * - ff_cold
     - 11
     - 30 of 30
     - 0.0011
     - 0.0012
     - 0.0012
     - 0.0011 to 0.0013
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
     - 80.41
     - 85.65
     - 90.41
     - 77.89 to 93.32
     - 2.57
     - -2.22 to +2.86
   * - ss_cold
     - 10
     - 30 of 30
     - 99.82
     - 106.67
     - 113.06
     - 96.44 to 116.26
     - 3.30
     - -2.66 to +1.94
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
     - 1.1769
     - 1.2237
     - 1.2598
     - 1.1740 to 1.2849
     - 0.0185
     -
   * - ff_hot
     - 01
     - 30 of 30
     - 168.31
     - 179.43
     - 189.24
     - 163.24 to 195.34
     - 5.35
     - -1.87 to +3.21
   * - ff_hot
     - 10
     - 30 of 30
     - 209.83
     - 223.68
     - 237.58
     - 202.68 to 243.30
     - 6.77
     - -3.05 to +1.52
   * - ff_hot
     - 11
     - 30 of 30
     - 1.1770
     - 1.2237
     - 1.2599
     - 1.1740 to 1.2849
     - 0.0185
     -

Over these corners and their samples, code 01 reads from 80.4 to 189.2 uA and
code 10 from 99.8 to 237.6 uA, and the error stays within 3.48%.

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
     - 11.2 / 138
     - 4.7 / 144
     - 4.0 / 25
   * - ss_hot
     - 2.4 / 284
     - 62.4 / 325
     - 5.0 / 22
   * - ff_cold
     - 10.5 / 62
     - 4.4 / 53
     - 3.4 / 21
   * - ss_cold
     - 14.1 / 162
     - 6.3 / 168
     - 4.7 / 27
   * - ff_hot
     - 7.5 / 119
     - 3.2 / 127
     - 3.6 / 10

The slowest corner is ss_hot, where the reading is within 1% after 62.4 ns and within 0.1% after 325 ns.

Over the 150 mismatch samples the reading is within 1% after at most 73.2 ns (ss_hot sample 30)
and within 0.1% after at most 341 ns (ss_hot sample 30).

