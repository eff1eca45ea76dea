Operating points
================

Made by ``signoff sim -j 4 signoff/snowlark.toml oppoint --corner CORNER, at each corner`` on the extracted core.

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
     - 0.37869
     - 0.41805
     - 0.37953
     - 0.42407
     - 0.38066
     - 0.39555
     - 0.38379
     - 0.39878
     - 2.4379
     - 3.0379
   * - ss_hot
     - 0.29282
     - 0.42404
     - 0.29545
     - 0.43055
     - 0.29191
     - 0.39714
     - 0.29711
     - 0.40042
     - 2.9017
     - 3.5958
   * - ff_cold
     - 0.5533
     - 0.29624
     - 0.55281
     - 0.30203
     - 0.55675
     - 0.27726
     - 0.55853
     - 0.28038
     - 2.1103
     - 2.6501
   * - ss_cold
     - 0.35796
     - 0.49943
     - 0.35915
     - 0.50354
     - 0.3586
     - 0.48273
     - 0.36114
     - 0.48512
     - 1.7177
     - 2.1311
   * - ff_hot
     - 0.28474
     - 0.41961
     - 0.28496
     - 0.42869
     - 0.28848
     - 0.38843
     - 0.29255
     - 0.39289
     - 3.5859
     - 4.4877
