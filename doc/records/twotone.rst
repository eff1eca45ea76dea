Two-tone intercept
==================

Made by ``make twotone`` (scripts/twotone_record.py). Runs: signoff sim -j 2 benches/records.toml twotone --corner tt --samples 0 --at ptone=-40,-35,-30; signoff sim -j 2 signoff/snowlark.toml model --corner tt. Tones at 10.0 and 10.1 GHz
into the whole circuit at tt (extracted stages and bias block), 12 ns transient at 2.5 ps steps, the
last 10 ns read by a DFT. The model's IIP3 takes the emitter feedback at a 10 MHz spacing.

.. list-table::
   :header-rows: 1

   * - tone in (dBm)
     - tone out (dBm)
     - larger third-order product (dBm)
     - IIP3 from this point (dBm)
   * - -40.0
     - -21.50
     - -62.81
     - -19.35
   * - -35.0
     - -16.92
     - -49.04
     - -18.94
   * - -30.0
     - -12.95
     - -37.30
     - -17.83

The fitted slopes are 0.86 for the tone and 2.55 for the product.
Lines of slope 1 and 3 through the points meet at an IIP3 of -18.7 dBm (transistors),
against -18.7 dBm from the model at tt, a difference of +0.0 dB.
