Range crossings, S-parameters, schematic
========================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - s21_min_db
     - s11_max_db
     - s22_max_db
     - k_min
     - delta_max
     - encirclements
   * - ss_cold
     - 18.507
     - -11.773
     - -12.892
     - 3.2146
     - 0.99053
     - 0
   * - ff_hot
     - 21.595
     - -10.461
     - -14.493
     - -0.31531
     - 0.99075
     - 0
   * - xpass_wcs_hot
     - 21.356
     - -8.4347
     - -10.435
     - -0.49514
     - 0.99014
     - 0
   * - xpass_wcs_cold
     - 21.928
     - -6.5721
     - -9.7306
     - 2.6303
     - 0.99057
     - 0
   * - xpass_bcs_hot
     - 17.499
     - -11.065
     - -17.159
     - 2.3381
     - 0.98995
     - 0
   * - xpass_bcs_cold
     - 18.412
     - -11.804
     - -20.214
     - 4.3975
     - 0.99081
     - 0

Range crossings, noise figure, schematic
========================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - ss_cold
     - 2.2627
   * - ff_hot
     - 2.825
   * - xpass_wcs_hot
     - 2.8045
   * - xpass_wcs_cold
     - 1.9533
   * - xpass_bcs_hot
     - 3.3699
   * - xpass_bcs_cold
     - 2.327

Range crossings, operating points, schematic
============================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - vce_min
     - stage1_ma
     - stage2_ma
   * - ss_cold
     - 0.35796
     - 1.7177
     - 2.1311
   * - ff_hot
     - 0.28474
     - 3.5859
     - 4.4877
   * - xpass_wcs_hot
     - 0.28958
     - 2.9678
     - 3.6971
   * - xpass_wcs_cold
     - failed
     - failed
     - failed
   * - xpass_bcs_hot
     - 0.28933
     - 3.4792
     - 4.327
   * - xpass_bcs_cold
     - 0.35482
     - 2.076
     - 2.5866

Range crossings, test pin, schematic
====================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - err1_pct
     - err2_pct
   * - ss_cold
     - -0.27586
     - 0.10642
   * - ff_hot
     - 0.075072
     - -0.3117
   * - xpass_wcs_hot
     - -0.28857
     - -0.3615
   * - xpass_wcs_cold
     - -0.93234
     - -0.85668
   * - xpass_bcs_hot
     - 0.7553
     - 0.70891
   * - xpass_bcs_cold
     - 0.22158
     - 0.33225

Range crossings, open select pins, schematic
============================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - en_max_v
   * - ss_cold
     - 1.1593e-09
   * - ff_hot
     - 1.8319e-05
   * - xpass_wcs_hot
     - 1.8319e-05
   * - xpass_wcs_cold
     - 5.3437e-08
   * - xpass_bcs_hot
     - 6.5475e-07
   * - xpass_bcs_cold
     - 1.1593e-09

Rows missed on the schematic
-----------------------------------

- row stability_k, missed on the schematic: -0.315312 (at least 1) at ff_hot mux=0; 3 values from -0.31531 to -0.31529, 3 outside
- row k_supply_feed, missed on the schematic: -0.3015989 (at least 1) at ff_hot lgrid=1n mux=2; 9 values from -0.3016 to 0.35425, 9 outside
- row sequence_k, missed on the schematic: -0.1425941 (at least 1) at ff_hot vdd=0.3; 5 values from -0.14259 to 120.29, 1 outside
- signoff sim exited with 1 at ff_hot (schematic)
- row stability_k, missed on the schematic: -0.4951426 (at least 1) at xpass_wcs_hot mux=2; 3 values from -0.49514 to -0.49513, 3 outside
- row k_supply_feed, missed on the schematic: -0.5151743 (at least 1) at xpass_wcs_hot lgrid=0 mux=2; 9 values from -0.51517 to -0.4572, 9 outside
- row sequence_k, missed on the schematic: -0.8170529 (at least 1) at xpass_wcs_hot vdd=0.3; 5 values from -0.81705 to 107.02, 1 outside
- signoff sim exited with 1 at xpass_wcs_hot (schematic)
- row s11_band, missed on the schematic: -6.572092 dB (at most -7) at xpass_wcs_cold
- row sequence_k, missed on the schematic: 0.3664886 (at least 1) at xpass_wcs_cold vdd=0.2; 5 values from 0.36649 to 186.66, 2 outside
- signoff sim exited with 1 at xpass_wcs_cold (schematic)

Range crossings, S-parameters, extracted
========================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - s21_min_db
     - s11_max_db
     - s22_max_db
     - k_min
     - delta_max
     - encirclements
   * - ss_cold
     - 15.872
     - -17.267
     - -13.423
     - 4.9194
     - 0.99228
     - 0
   * - ff_hot
     - 18.916
     - -15.552
     - -13.829
     - 2.7853
     - 0.99254
     - 0
   * - xpass_wcs_hot
     - 18.537
     - -12.153
     - -11.598
     - 2.257
     - 0.99198
     - 0
   * - xpass_wcs_cold
     - 18.98
     - -12.045
     - -11.345
     - 3.2815
     - 0.99243
     - 0
   * - xpass_bcs_hot
     - 15.302
     - -12.579
     - -15.16
     - 3.5366
     - 0.99093
     - 0
   * - xpass_bcs_cold
     - 15.874
     - -16.087
     - -19.517
     - 4.3145
     - 0.99255
     - 0

Range crossings, noise figure, extracted
========================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - ss_cold
     - 2.5721
   * - ff_hot
     - 3.1411
   * - xpass_wcs_hot
     - 3.1026
   * - xpass_wcs_cold
     - 2.153
   * - xpass_bcs_hot
     - 3.8015
   * - xpass_bcs_cold
     - 2.6642

Range crossings, operating points, extracted
============================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - vce_min
     - stage1_ma
     - stage2_ma
   * - ss_cold
     - 0.35796
     - 1.7177
     - 2.1311
   * - ff_hot
     - 0.28474
     - 3.5859
     - 4.4877
   * - xpass_wcs_hot
     - 0.28958
     - 2.9678
     - 3.6971
   * - xpass_wcs_cold
     - 0.55654
     - 1.7452
     - 2.1801
   * - xpass_bcs_hot
     - 0.28933
     - 3.4792
     - 4.327
   * - xpass_bcs_cold
     - 0.35482
     - 2.076
     - 2.5866

Range crossings, test pin, extracted
====================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - err1_pct
     - err2_pct
   * - ss_cold
     - -0.27483
     - 0.10722
   * - ff_hot
     - 0.075072
     - -0.31168
   * - xpass_wcs_hot
     - -0.2886
     - -0.36147
   * - xpass_wcs_cold
     - -0.93168
     - -0.85622
   * - xpass_bcs_hot
     - 0.7553
     - 0.70886
   * - xpass_bcs_cold
     - 0.22216
     - 0.33275

Range crossings, open select pins, extracted
============================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - en_max_v
   * - ss_cold
     - 1.1593e-09
   * - ff_hot
     - 1.8319e-05
   * - xpass_wcs_hot
     - 1.8319e-05
   * - xpass_wcs_cold
     - 5.3437e-08
   * - xpass_bcs_hot
     - 6.5475e-07
   * - xpass_bcs_cold
     - 1.1593e-09

Rows missed on the extracted core
-----------------------------------

- row nf_typical, missed on the schematic: 3.801522 dB (at most 3.5) at xpass_bcs_hot

