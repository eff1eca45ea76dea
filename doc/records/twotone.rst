Two-tone intercept
==================

Made by ``make twotone`` (scripts/twotone_record.py). Runs: signoff sim -j 3 benches/records.toml twotone --corner tt --samples 0 --at ptone=-40,-35,-30; signoff sim -j 3 signoff/snowlark.toml model --corner tt. Tones at 10.0 and 10.1 GHz
into the whole circuit at tt (extracted stages and bias block), 12 ns transient at 2.5 ps steps, the
last 10 ns read by a DFT. The model's IIP3 takes the emitter feedback at a 10 MHz spacing.

.. list-table::
   :header-rows: 1

   * - tone in (dBm)
     - tone out (dBm)
     - larger third-order product (dBm)
     - IIP3 from this point (dBm)
   * - -40.0
     - -22.92
     - -67.76
     - -17.58
   * - -35.0
     - -18.20
     - -53.59
     - -17.30
   * - -30.0
     - -13.96
     - -40.91
     - -16.53

The fitted slopes are 0.90 for the tone and 2.69 for the product.
Lines of slope 1 and 3 through the points meet at an IIP3 of -17.1 dBm (transistors),
against -17.5 dBm from the model at tt, a difference of -0.3 dB.
