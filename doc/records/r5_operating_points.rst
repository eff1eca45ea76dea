Operating points
================

Made by ``signoff sim signoff/snowlark.toml oppoint --corner CORNER, at each corner`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - stage1_vce
     - stage1_vbc
     - stage2_vce
     - stage2_vbc
     - replica1_vce
     - replica1_vbc
     - replica2_vce
     - replica2_vbc
     - stage1_ma
     - stage2_ma
   * - tt
     - 0.38347
     - 0.41296
     - 0.37756
     - 0.42579
     - 0.38607
     - 0.41016
     - 0.38012
     - 0.42297
     - 2.414
     - 3.0136
   * - ss_hot
     - 0.30472
     - 0.41
     - 0.29844
     - 0.42566
     - 0.30678
     - 0.40755
     - 0.30002
     - 0.42359
     - 2.7579
     - 3.4422
   * - ff_cold
     - 0.55634
     - 0.29322
     - 0.55088
     - 0.30387
     - 0.55924
     - 0.29019
     - 0.55408
     - 0.30051
     - 2.1127
     - 2.6384
   * - ss_cold
     - 0.36116
     - 0.49605
     - 0.35688
     - 0.50579
     - 0.36255
     - 0.4945
     - 0.35803
     - 0.50444
     - 1.7053
     - 2.1291
   * - ff_hot
     - 0.29174
     - 0.41217
     - 0.28342
     - 0.4297
     - 0.29626
     - 0.40728
     - 0.28834
     - 0.42429
     - 3.5489
     - 4.4294
