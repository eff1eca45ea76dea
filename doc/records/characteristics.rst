Characteristics, S-parameters
=============================

Made by ``signoff sim -j 4 signoff/snowlark.toml sp --corner CORNER --samples 0, at each corner`` on the extracted core.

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
     - 18.157
     - 18.876
     - 8.9
     - -15.558
     - -13.356
     - 3.7438
     - 0.9918
   * - ss_hot
     - 14.949
     - 15.873
     - 8.3
     - -10.45
     - -13.526
     - 2.9272
     - 0.98983
   * - ff_cold
     - 18.917
     - 19.406
     - 9.3
     - -10.725
     - -17.026
     - 2.6318
     - 0.99255
   * - ss_cold
     - 15.872
     - 16.596
     - 8.8
     - -17.267
     - -13.423
     - 4.9194
     - 0.99228
   * - ff_hot
     - 18.916
     - 19.734
     - 8.8
     - -15.552
     - -13.829
     - 2.7853
     - 0.99254

Characteristics, noise figure at 10 GHz
=======================================

Made by ``signoff sim -j 4 signoff/snowlark.toml noise --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - tt
     - 2.748
   * - ss_hot
     - 3.7607
   * - ff_cold
     - 2.2292
   * - ss_cold
     - 2.5721
   * - ff_hot
     - 3.1411

Characteristics, power with the test mux off
============================================

Made by ``signoff sim -j 4 signoff/snowlark.toml power --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - total_mw
     - vcc_mw
     - vbias_mw
     - vdig_mw
   * - tt
     - 3.222
     - 2.7379
     - 0.48409
     - 7.256e-06
   * - ss_hot
     - 3.4989
     - 2.9231
     - 0.57576
     - 5.4069e-06
   * - ff_cold
     - 3.5355
     - 3.0942
     - 0.44122
     - 2.474e-05
   * - ss_cold
     - 1.8454
     - 1.5329
     - 0.3124
     - 5.7421e-07
   * - ff_hot
     - 4.4125
     - 3.6331
     - 0.77924
     - 0.00013334

Characteristics, S21 shift with the test mux on
===============================================

Made by ``signoff sim -j 4 signoff/snowlark.toml mux --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - s21_shift_db
   * - tt
     - 0.0015194
   * - ss_hot
     - 0.00096922
   * - ff_cold
     - 0.0021512
   * - ss_cold
     - 0.0013836
   * - ff_hot
     - 0.0014351
