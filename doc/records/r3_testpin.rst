Test-pin error over 300 samples
===============================

Made by ``signoff sim -j 5 signoff/snowlark.toml testpin --corner tt,ss_hot --samples 300`` on the extracted core. The error is 20 times the test_out current over the
selected stage's current, less one. The limit of the specification is 10% at every sample.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - stage 1 mean / sigma (%)
     - stage 2 mean / sigma (%)
     - worst (%)
     - beyond 8%
     - beyond 10%
     - failed
   * - tt
     - 300
     - -0.90 / 1.34
     - -0.22 / 1.50
     - 5.15
     - 0
     - 0
     - 0
   * - ss_hot
     - 300
     - -0.33 / 1.17
     - +0.31 / 1.41
     - 4.46
     - 0
     - 0
     - 0
