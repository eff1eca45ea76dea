Operating points
================

Made by ``signoff sim -j 2 signoff/snowlark.toml oppoint --corner CORNER, at each corner`` on the extracted core.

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
     - 0.38183
     - 0.41499
     - 0.37953
     - 0.42407
     - 0.38066
     - 0.39555
     - 0.38379
     - 0.39878
     - 2.445
     - 3.0379
   * - ss_hot
     - 0.29663
     - 0.42032
     - 0.29545
     - 0.43055
     - 0.29191
     - 0.39714
     - 0.29711
     - 0.40042
     - 2.9082
     - 3.5958
   * - ff_cold
     - 0.55599
     - 0.29363
     - 0.55281
     - 0.30203
     - 0.55675
     - 0.27726
     - 0.55853
     - 0.28038
     - 2.1178
     - 2.6501
   * - ss_cold
     - 0.36017
     - 0.49728
     - 0.35915
     - 0.50354
     - 0.3586
     - 0.48273
     - 0.36114
     - 0.48512
     - 1.7223
     - 2.1311
   * - ff_hot
     - 0.28934
     - 0.41514
     - 0.28496
     - 0.4287
     - 0.28848
     - 0.38843
     - 0.29255
     - 0.39289
     - 3.5978
     - 4.4877
