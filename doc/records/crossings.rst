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
     - 16.781
     - -13.647
     - -14.01
     - 4.6847
     - 0.99004
     - 0
   * - ff_hot
     - 19.925
     - -11.777
     - -20.303
     - 2.7821
     - 0.98992
     - 0
   * - xpass_wcs_hot
     - 19.155
     - -10.13
     - -13.157
     - 2.1565
     - 0.98954
     - 0
   * - xpass_wcs_cold
     - 20.186
     - -8.9425
     - -11.234
     - 4.0268
     - 0.99001
     - 0
   * - xpass_bcs_hot
     - 16.026
     - -9.8715
     - -23.678
     - 3.6369
     - 0.98991
     - 0
   * - xpass_bcs_cold
     - 17.086
     - -12.91
     - -21.085
     - 5.9628
     - 0.98991
     - 0

Range crossings, noise figure, schematic
========================================

Made by ``signoff sim benches/crossings.toml BENCH --schematic --corner CORNER --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - ss_cold
     - 2.3654
   * - ff_hot
     - 2.9783
   * - xpass_wcs_hot
     - 2.9392
   * - xpass_wcs_cold
     - 2.0178
   * - xpass_bcs_hot
     - 3.5991
   * - xpass_bcs_cold
     - failed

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
     - failed
     - failed
     - failed
   * - ff_hot
     - failed
     - failed
     - failed
   * - xpass_wcs_hot
     - 0.29018
     - 2.976
     - 3.6971
   * - xpass_wcs_cold
     - 0.55713
     - 1.7503
     - 2.1801
   * - xpass_bcs_hot
     - 0.29053
     - 3.4884
     - 4.327
   * - xpass_bcs_cold
     - 0.35507
     - 2.0826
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
     - failed
     - failed
   * - ff_hot
     - -0.25598
     - -0.3117
   * - xpass_wcs_hot
     - -0.56372
     - -0.3615
   * - xpass_wcs_cold
     - -1.2252
     - -0.85749
   * - xpass_bcs_hot
     - failed
     - failed
   * - xpass_bcs_cold
     - -0.10038
     - 0.33162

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

- signoff sim exited with 1 at ss_cold (schematic)
- signoff sim exited with 1 at ff_hot (schematic)
- row k_law_return, missed on the schematic: 0.6566425 (at least 1.2) at xpass_wcs_hot law=2 lret=0; 9 values from 0.65664 to 2.8563, 2 outside
- signoff sim exited with 1 at xpass_wcs_hot (schematic)
- row nf_typical, missed on the schematic: 3.599131 dB (at most 3.5) at xpass_bcs_hot
- signoff sim exited with 1 at xpass_bcs_hot (schematic)
- signoff sim exited with 1 at xpass_bcs_cold (schematic)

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
     - 14.169
     - -12.677
     - -14.926
     - 6.9077
     - 0.99189
     - 0
   * - ff_hot
     - 17.198
     - -12.836
     - -18.802
     - 4.0997
     - 0.99174
     - 0
   * - xpass_wcs_hot
     - 16.469
     - -10.389
     - -13.963
     - 3.5556
     - 0.99149
     - 0
   * - xpass_wcs_cold
     - 17.218
     - -17.139
     - -12.911
     - 6.2695
     - 0.99203
     - 0
   * - xpass_bcs_hot
     - 13.771
     - -10.218
     - -19.715
     - 4.9834
     - 0.99091
     - 0
   * - xpass_bcs_cold
     - 14.491
     - -16.979
     - -25.157
     - 8.332
     - 0.99193
     - 0

Range crossings, noise figure, extracted
========================================

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - where
     - nf_db
   * - ss_cold
     - 2.7443
   * - ff_hot
     - 3.3613
   * - xpass_wcs_hot
     - 3.3115
   * - xpass_wcs_cold
     - 2.2496
   * - xpass_bcs_hot
     - 4.1362
   * - xpass_bcs_cold
     - 2.843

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
     - 1.7223
     - 2.1311
   * - ff_hot
     - 0.28496
     - 3.5978
     - 4.4877
   * - xpass_wcs_hot
     - 0.29018
     - 2.976
     - 3.6971
   * - xpass_wcs_cold
     - 0.55713
     - 1.7503
     - 2.1801
   * - xpass_bcs_hot
     - 0.29053
     - 3.4884
     - 4.327
   * - xpass_bcs_cold
     - 0.35507
     - 2.0826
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
     - -0.5454
     - 0.10544
   * - ff_hot
     - -0.25599
     - -0.3117
   * - xpass_wcs_hot
     - -0.56372
     - -0.36151
   * - xpass_wcs_cold
     - -1.2252
     - -0.85749
   * - xpass_bcs_hot
     - 0.48585
     - 0.70887
   * - xpass_bcs_cold
     - -0.10038
     - 0.33162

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

- row nf_typical, missed on the schematic: 4.136208 dB (at most 3.5) at xpass_bcs_hot

