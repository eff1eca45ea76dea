Model sweep over temperature and collector rail
===============================================

Made by ``make model-sweep`` (scripts/model_sweep.py) from the model fitted at each corner's own point
from the extracted stages. Runs: signoff sim -j 2 signoff/snowlark.toml model --corner CORNER at each corner, and signoff sim -j 2 signoff/snowlark.toml model --corner tt --at temp=-40,27,125 --at vdd=0.45,0.65.

Extremes of the model over -40 to 125 C and a collector rail of 0.45 to 0.65 V, at each corner's
process (model).

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 10 GHz, lowest / highest (dB)
     - noise figure, highest (dB)
     - IIP3, lowest (dBm)
   * - tt
     - 18.06 / 19.97
     - 3.32
     - -21.0
   * - ss_hot
     - 15.95 / 18.59
     - 3.75
     - -20.5
   * - ff_cold
     - 19.25 / 21.64
     - 3.14
     - -21.5
   * - ss_cold
     - 16.65 / 18.05
     - 3.62
     - -20.3
   * - ff_hot
     - 19.35 / 21.85
     - 3.13
     - -21.9

The model fitted at tt against transistor points at tt. The transistor S21 is the whole extracted
circuit's at 10 GHz from the model bench at that point. The block column is the model fitted at the
point itself, so its noise figure and IIP3 come from block simulations there, not from the whole
circuit.

.. list-table::
   :header-rows: 1

   * - temperature (C), rail (V)
     - S21 model / transistors (dB)
     - error (dB)
     - noise figure model / block (dB)
     - IIP3 model / block (dBm)
   * - -40, 0.45
     - 18.06 / 17.96
     - +0.10
     - 2.34 / 2.38
     - -20.3 / -20.6
   * - -40, 0.65
     - 18.88 / 18.27
     - +0.60
     - 2.30 / 2.36
     - -21.0 / -21.0
   * - 125, 0.45
     - 19.03 / 17.87
     - +1.16
     - 3.32 / 3.40
     - -16.1 / -15.0
   * - 125, 0.65
     - 19.97 / 19.69
     - +0.28
     - 3.27 / 3.26
     - -17.0 / -16.6
   * - 27, 0.45
     - 18.74 / 18.63
     - +0.11
     - 2.76 / 2.76
     - -18.5 / -18.4
   * - 27, 0.65
     - 19.61 / 19.28
     - +0.34
     - 2.71 / 2.72
     - -19.3 / -19.2
