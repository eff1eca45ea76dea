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
     - 16.786
     - -12.968
     - -17.112
     - 5.894
     - 0.98916
     - 0
   * - ff_hot
     - 20.055
     - -9.7868
     - -18.954
     - 3.3171
     - 0.9886
     - 0
   * - xpass_wcs_hot
     - 19.472
     - -9.7665
     - -14.865
     - 2.7288
     - 0.98867
     - 0
   * - xpass_wcs_cold
     - 19.912
     - -8.9978
     - -13.166
     - 5.3074
     - 0.98933
     - 0
   * - xpass_bcs_hot
     - 16.143
     - -10.326
     - -17.842
     - 4.2553
     - 0.98531
     - 0
   * - xpass_bcs_cold
     - 17.001
     - -12.204
     - -15.854
     - 7.3725
     - 0.98881
     - 0

Range crossings, noise figure, schematic
========================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - ss_cold
     - 2.4658
   * - ff_hot
     - 3.0936
   * - xpass_wcs_hot
     - 3.0771
   * - xpass_wcs_cold
     - 2.0944
   * - xpass_bcs_hot
     - 3.7064
   * - xpass_bcs_cold
     - 2.5109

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
     - 0.3586
     - 1.7286
     - 2.1312
   * - ff_hot
     - 0.28719
     - 3.6134
     - 4.488
   * - xpass_wcs_hot
     - failed
     - failed
     - failed
   * - xpass_wcs_cold
     - 0.55799
     - 1.7573
     - 2.1801
   * - xpass_bcs_hot
     - 0.29128
     - 3.5004
     - 4.3272
   * - xpass_bcs_cold
     - 0.35637
     - 2.0917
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
     - -0.90675
     - 0.10421
   * - ff_hot
     - -0.687
     - -0.31791
   * - xpass_wcs_hot
     - -0.92359
     - -0.36584
   * - xpass_wcs_cold
     - -1.6177
     - -0.85868
   * - xpass_bcs_hot
     - failed
     - failed
   * - xpass_bcs_cold
     - -0.53233
     - 0.32991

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

- row k_better_return, missed on the schematic: 0.53268 (at least 1.2) at ff_hot law=2 lret=0 qs=2; 6 values from 0.53268 to 2.7304, 2 outside
- row s11_return, missed on the schematic: -6.939685 dB (at most -7) at ff_hot lret=0; 2 values from -11.632 to -6.9397, 1 outside
- signoff sim exited with 1 at ff_hot (schematic)
- row k_better_return, missed on the schematic: 0.2460126 (at least 1.2) at xpass_wcs_hot law=2 lret=0 qs=2; 6 values from 0.24601 to 1.9703, 4 outside
- row s11_return, missed on the schematic: -6.775709 dB (at most -7) at xpass_wcs_hot lret=0; 2 values from -12.488 to -6.7757, 1 outside
- signoff sim exited with 1 at xpass_wcs_hot (schematic)
- row nf_typical, missed on the schematic: 3.706395 dB (at most 3.5) at xpass_bcs_hot
- row k_better_return, missed on the schematic: 1.155059 (at least 1.2) at xpass_bcs_hot law=2 lret=0 qs=2; 6 values from 1.1551 to 3.2995, 2 outside
- signoff sim exited with 1 at xpass_bcs_hot (schematic)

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
     - 14.4
     - -12.43
     - -16.172
     - 9.1147
     - 0.99097
     - 0
   * - ff_hot
     - 17.508
     - -13.095
     - -14.871
     - 5.1917
     - 0.99084
     - 0
   * - xpass_wcs_hot
     - 16.857
     - -10.628
     - -13.226
     - 4.5049
     - 0.99059
     - 0
   * - xpass_wcs_cold
     - 17.462
     - -15.435
     - -15.432
     - 8.6047
     - 0.99126
     - 0
   * - xpass_bcs_hot
     - 13.975
     - -10.307
     - -13.696
     - 6.1989
     - 0.98667
     - 0
   * - xpass_bcs_cold
     - 14.675
     - -16.218
     - -16.36
     - 9.1323
     - 0.99094
     - 0

Range crossings, noise figure, extracted
========================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - ss_cold
     - 2.9111
   * - ff_hot
     - 3.5299
   * - xpass_wcs_hot
     - 3.5397
   * - xpass_wcs_cold
     - 2.4215
   * - xpass_bcs_hot
     - 4.2566
   * - xpass_bcs_cold
     - 2.939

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
     - 0.3586
     - 1.7286
     - 2.1312
   * - ff_hot
     - 0.28719
     - 3.6134
     - 4.488
   * - xpass_wcs_hot
     - 0.29018
     - 2.9868
     - 3.6973
   * - xpass_wcs_cold
     - 0.55799
     - 1.7573
     - 2.1801
   * - xpass_bcs_hot
     - 0.29128
     - 3.5004
     - 4.3272
   * - xpass_bcs_cold
     - 0.35637
     - 2.0917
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
     - -0.90675
     - 0.10421
   * - ff_hot
     - -0.687
     - -0.31791
   * - xpass_wcs_hot
     - -0.9236
     - -0.36584
   * - xpass_wcs_cold
     - -1.6177
     - -0.85868
   * - xpass_bcs_hot
     - 0.13936
     - 0.70249
   * - xpass_bcs_cold
     - -0.53233
     - 0.32991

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

- row nf_typical, missed on the schematic: 3.529938 dB (at most 3.5) at ff_hot
- row nf_typical, missed on the schematic: 3.539691 dB (at most 3.5) at xpass_wcs_hot
- row nf_typical, missed on the schematic: 4.256608 dB (at most 3.5) at xpass_bcs_hot

