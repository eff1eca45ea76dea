Characteristics, S-parameters
=============================

Made by ``signoff sim -j 2 signoff/snowlark.toml sp --corner CORNER --samples 0, at each corner`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - s21_min_db
     - s21_10g_db
     - f_peak_ghz
     - s11_max_db
     - s22_max_db
     - k_min
     - delta_max
   * - tt
     - 16.707
     - 17.345
     - 9.5
     - -13.937
     - -16.797
     - 7.1856
     - 0.99029
   * - ss_hot
     - 13.382
     - 14.392
     - 9
     - -8.923
     - -13.549
     - 5.4186
     - 0.98668
   * - ff_cold
     - 17.68
     - 17.975
     - 9.9
     - -12.75
     - -16.385
     - 7.1744
     - 0.99101
   * - ss_cold
     - 14.4
     - 15.138
     - 9.3
     - -12.43
     - -16.172
     - 9.1147
     - 0.99097
   * - ff_hot
     - 17.508
     - 18.212
     - 9.4
     - -13.095
     - -14.871
     - 5.1917
     - 0.99084

Characteristics, noise figure at 10 GHz
=======================================

Made by ``signoff sim -j 2 signoff/snowlark.toml noise --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - tt
     - 3.0959
   * - tt pad=0
     - 2.9547
   * - tt pad=2
     - 3.265
   * - tt lret=0
     - 2.9315
   * - tt lret=2
     - 3.2961
   * - ss_hot
     - 4.2735
   * - ss_hot pad=0
     - 4.1625
   * - ss_hot pad=2
     - 4.4242
   * - ss_hot lret=0
     - 4.1328
   * - ss_hot lret=2
     - 4.44
   * - ff_cold
     - 2.4507
   * - ff_cold pad=0
     - 2.303
   * - ff_cold pad=2
     - 2.6213
   * - ff_cold lret=0
     - 2.2754
   * - ff_cold lret=2
     - 2.669
   * - ss_cold
     - 2.9111
   * - ss_cold pad=0
     - 2.8058
   * - ss_cold pad=2
     - 3.0438
   * - ss_cold lret=0
     - 2.7578
   * - ss_cold lret=2
     - 3.0951
   * - ff_hot
     - 3.5299
   * - ff_hot pad=0
     - 3.3617
   * - ff_hot pad=2
     - 3.7283
   * - ff_hot lret=0
     - 3.3571
   * - ff_hot lret=2
     - 3.7412

Characteristics, power with the test mux off
============================================

Made by ``signoff sim -j 2 signoff/snowlark.toml power --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - total_mw
     - vcc_mw
     - vbias_mw
     - vdig_mw
   * - tt
     - 3.2305
     - 2.7463
     - 0.48416
     - 7.4879e-06
   * - ss_hot
     - 3.5066
     - 2.9307
     - 0.57593
     - 6.4898e-06
   * - ff_cold
     - 3.5469
     - 3.1057
     - 0.44124
     - 2.5196e-05
   * - ss_cold
     - 2.0462
     - 1.7369
     - 0.30928
     - 5.6936e-07
   * - ff_hot
     - 4.4251
     - 3.6456
     - 0.77934
     - 0.00016844

Characteristics, S21 shift with the test mux on
===============================================

Made by ``signoff sim -j 2 signoff/snowlark.toml mux --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - s21_shift_db
   * - tt
     - 0.002105
   * - ss_hot
     - 0.0013145
   * - ff_cold
     - 0.0025748
   * - ss_cold
     - 0.0018857
   * - ff_hot
     - 0.0020605
