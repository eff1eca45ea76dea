Test-pin error by source at tt
==============================

Made by ``make testpin-budget`` (scripts/testpin_budget.py), schematic. Each row is the testpin
bench at tt with 30 mismatch samples in a copy of the project in which only that
source's devices keep their mismatch. Figures are the sigma of each stage's error in percent.

.. list-table::
   :header-rows: 1

   * - source
     - stage 1 sigma (%)
     - stage 2 sigma (%)
   * - replica npn13G2 area
     - 1.35
     - 1.09
   * - stage npn13G2 area
     - 0.36
     - 0.66
   * - stage and replica rppd
     - 0.11
     - 0.11
   * - replica switch
     - 0.00
     - 0.00
   * - bias block
     - 0.47
     - 0.45
   * - root sum of squares
     - 1.48
     - 1.35
