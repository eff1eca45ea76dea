Gain with temperature, collector rail and process apart
=======================================================

Made by ``signoff sim -j 2 signoff/snowlark.toml sp --schematic --corner tt,ss_hot,ff_cold --samples 0 --at temp=-40,27,125 --at vdd=0.45,0.5,0.65`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - s21_min_db
     - f_peak_ghz
     - s21_10g_db
     - k_min
   * - tt temp=-40.0 vdd=0.45
     - 20.049
     - 9.4
     - 20.518
     - 3.3533
   * - tt temp=-40.0 vdd=0.5
     - 20.175
     - 9.5
     - 20.62
     - 3.3892
   * - tt temp=-40.0 vdd=0.65
     - 20.423
     - 9.6
     - 20.817
     - 3.4599
   * - tt temp=27.0 vdd=0.45
     - 20.618
     - 9.3
     - 21.258
     - 2.3635
   * - tt temp=27.0 vdd=0.5
     - 20.914
     - 9.4
     - 21.509
     - 2.4268
   * - tt temp=27.0 vdd=0.65
     - 21.403
     - 9.5
     - 21.907
     - 2.5221
   * - tt temp=125.0 vdd=0.45
     - 19.442
     - 8.8
     - 20.345
     - 1.2491
   * - tt temp=125.0 vdd=0.5
     - 20.036
     - 9
     - 20.909
     - 1.4783
   * - tt temp=125.0 vdd=0.65
     - 21.675
     - 9.3
     - 22.378
     - 1.7858
   * - ss_hot temp=-40.0 vdd=0.45
     - 18.507
     - 9.2
     - 19.122
     - 3.2146
   * - ss_hot temp=-40.0 vdd=0.5
     - 18.659
     - 9.3
     - 19.252
     - 3.2496
   * - ss_hot temp=-40.0 vdd=0.65
     - 18.961
     - 9.4
     - 19.507
     - 3.3202
   * - ss_hot temp=27.0 vdd=0.45
     - 18.768
     - 9
     - 19.54
     - 2.372
   * - ss_hot temp=27.0 vdd=0.5
     - 19.109
     - 9.1
     - 19.846
     - 2.4197
   * - ss_hot temp=27.0 vdd=0.65
     - 19.689
     - 9.3
     - 20.35
     - 2.503
   * - ss_hot temp=125.0 vdd=0.45
     - 17.19
     - 8.6
     - 18.147
     - 1.6986
   * - ss_hot temp=125.0 vdd=0.5
     - 17.806
     - 8.7
     - 18.75
     - 1.7427
   * - ss_hot temp=125.0 vdd=0.65
     - 19.593
     - 9.1
     - 20.427
     - 1.8859
   * - ff_cold temp=-40.0 vdd=0.45
     - 21.385
     - 9.7
     - 21.686
     - 1.3701
   * - ff_cold temp=-40.0 vdd=0.5
     - 21.483
     - 9.7
     - 21.761
     - 1.6058
   * - ff_cold temp=-40.0 vdd=0.65
     - 21.675
     - 9.8
     - 21.906
     - 2.1097
   * - ff_cold temp=27.0 vdd=0.45
     - 22.282
     - 9.5
     - 22.741
     - 0.9651
   * - ff_cold temp=27.0 vdd=0.5
     - 22.523
     - 9.6
     - 22.932
     - 1.3922
   * - ff_cold temp=27.0 vdd=0.65
     - 22.911
     - 9.8
     - 23.225
     - 2.1784
   * - ff_cold temp=125.0 vdd=0.45
     - 21.595
     - 9.1
     - 22.38
     - -0.31531
   * - ff_cold temp=125.0 vdd=0.5
     - 22.143
     - 9.2
     - 22.88
     - 0.14921
   * - ff_cold temp=125.0 vdd=0.65
     - 23.567
     - 9.6
     - 24.073
     - 1.8034

Rows missed in this run:

- row stability_k, missed on the schematic: -0.315312 (at least 1) at ff_cold mux=0 temp=125.0 vdd=0.45; 81 values from -0.31531 to 3.4599, 9 outside
- row k_supply_feed, missed on the schematic: -0.3015989 (at least 1) at ff_cold lgrid=1n mux=2 temp=125.0 vdd=0.45; 243 values from -0.3016 to 3.7426, 15 outside
- row sequence_k, missed on the schematic: -0.315312 (at least 1) at ff_cold temp=125.0 vdd=0.45; 27 values from -0.31531 to 3.4599, 3 outside
