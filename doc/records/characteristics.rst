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
     - 16.428
     - 17.211
     - 9.2
     - -13.832
     - -15.882
     - 5.4608
     - 0.99128
   * - ss_hot
     - 13.119
     - 14.131
     - 8.7
     - -8.9189
     - -15.772
     - 4.3671
     - 0.98981
   * - ff_cold
     - 17.478
     - 17.964
     - 9.5
     - -12.546
     - -19.82
     - 7.6086
     - 0.99189
   * - ss_cold
     - 14.169
     - 15.025
     - 9
     - -12.677
     - -14.926
     - 6.9077
     - 0.99189
   * - ff_hot
     - 17.198
     - 17.996
     - 9.2
     - -12.836
     - -18.802
     - 4.0997
     - 0.99174

Characteristics, noise figure at 10 GHz
=======================================

Made by ``signoff sim -j 2 signoff/snowlark.toml noise --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - tt
     - 2.9216
   * - tt lret=0
     - 2.759
   * - tt lret=2
     - 3.1189
   * - ss_hot
     - 4.093
   * - ss_hot lret=0
     - 3.9586
   * - ss_hot lret=2
     - 4.2521
   * - ff_cold
     - 2.344
   * - ff_cold lret=0
     - 2.1634
   * - ff_cold lret=2
     - 2.568
   * - ss_cold
     - 2.7443
   * - ss_cold lret=0
     - 2.5958
   * - ss_cold lret=2
     - 2.9226
   * - ff_hot
     - 3.3613
   * - ff_hot lret=0
     - 3.1847
   * - ff_hot lret=2
     - 3.5754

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
     - 3.2256
     - 2.7415
     - 0.48412
     - 7.256e-06
   * - ss_hot
     - 3.5019
     - 2.926
     - 0.57583
     - 5.4069e-06
   * - ff_cold
     - 3.5403
     - 3.0991
     - 0.44122
     - 2.474e-05
   * - ss_cold
     - 1.8647
     - 1.5525
     - 0.31221
     - 5.7415e-07
   * - ff_hot
     - 4.4179
     - 3.6385
     - 0.77928
     - 0.00013334

Characteristics, S21 shift with the test mux on
===============================================

Made by ``signoff sim -j 2 signoff/snowlark.toml mux --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - s21_shift_db
   * - tt
     - 0.0016415
   * - ss_hot
     - 0.0010535
   * - ff_cold
     - 0.0022525
   * - ss_cold
     - 0.0014641
   * - ff_hot
     - 0.0016329
