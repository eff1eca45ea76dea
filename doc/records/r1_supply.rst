Grid inductance
===============

Made by ``signoff sim signoff/snowlark.toml sp --corner tt --at lgrid=0, and again without --at`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - s21_10g_db
     - s21_min_db
     - k_min
   * - tt lgrid=0.0
     - 17.089
     - 16.641
     - 4.2598
   * - tt lgrid=0.0 mux=0
     - 17.089
     - 16.641
     - 4.2598
   * - tt lgrid=0.0 mux=1
     - 17.088
     - 16.64
     - 4.2596
   * - tt lgrid=0.0 mux=2
     - 17.081
     - 16.634
     - 4.2621
   * - tt
     - 17.09
     - 16.641
     - 4.2491
   * - tt mux=0
     - 17.09
     - 16.641
     - 4.2491
   * - tt mux=1
     - 17.088
     - 16.64
     - 4.249
   * - tt mux=2
     - 17.082
     - 16.633
     - 4.2514

Collector rail step
===================

Made by ``signoff sim signoff/snowlark.toml supplystep --corner ff_cold`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - ring_mv
     - ring_late_mv
     - decay_ratio
   * - ff_cold
     - 0.14706
     - 1.1706e-08
     - 7.96e-08
