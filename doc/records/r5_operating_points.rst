Operating points
================

Made by ``signoff sim -j 3 signoff/snowlark.toml oppoint --corner CORNER, at each corner`` on the extracted core.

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
     - 0.38194
     - 0.41501
     - 0.38105
     - 0.42255
     - 0.38066
     - 0.39555
     - 0.38379
     - 0.39878
     - 2.4547
     - 3.0379
   * - ss_hot
     - 0.29687
     - 0.4202
     - 0.29725
     - 0.42875
     - 0.29191
     - 0.39714
     - 0.29711
     - 0.40042
     - 2.9166
     - 3.5959
   * - ff_cold
     - 0.55604
     - 0.29369
     - 0.55414
     - 0.30071
     - 0.55675
     - 0.27726
     - 0.55853
     - 0.28038
     - 2.1279
     - 2.6501
   * - ss_cold
     - 0.36025
     - 0.49729
     - 0.36021
     - 0.50247
     - 0.3586
     - 0.48273
     - 0.36114
     - 0.48512
     - 1.7286
     - 2.1312
   * - ff_hot
     - 0.28949
     - 0.41516
     - 0.28719
     - 0.42646
     - 0.28848
     - 0.38843
     - 0.29255
     - 0.39289
     - 3.6134
     - 4.488
