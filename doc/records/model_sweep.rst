Model sweep over temperature and collector rail
===============================================

Made by ``make model-sweep`` (scripts/model_sweep.py) from the model fitted at each corner's own point
from the extracted stages. Runs: signoff sim -j 3 signoff/snowlark.toml model --corner CORNER at each corner, and signoff sim -j 3 signoff/snowlark.toml model --corner tt --at temp=-40,27,125 --at vdd=0.45,0.65.

Extremes of the model over -40 to 125 C and a collector rail of 0.45 to 0.65 V, at each corner's
process (model).

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 10 GHz, lowest / highest (dB)
     - noise figure, highest (dB)
     - IIP3, lowest (dBm)
   * - tt
     - 16.81 / 18.45
     - 3.72
     - -19.9
   * - ss_hot
     - 14.56 / 17.14
     - 4.26
     - -19.1
   * - ff_cold
     - 18.04 / 20.06
     - 3.46
     - -20.7
   * - ss_cold
     - 15.30 / 16.52
     - 4.06
     - -19.1
   * - ff_hot
     - 18.18 / 20.34
     - 3.52
     - -20.6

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
     - 16.81 / 16.55
     - +0.26
     - 2.63 / 2.65
     - -19.3 / -19.5
   * - -40, 0.65
     - 17.57 / 16.84
     - +0.73
     - 2.59 / 2.63
     - -19.9 / -20.0
   * - 125, 0.45
     - 17.63 / 16.41
     - +1.22
     - 3.72 / 3.83
     - -14.8 / -13.7
   * - 125, 0.65
     - 18.45 / 18.02
     - +0.43
     - 3.67 / 3.69
     - -15.5 / -15.1
   * - 27, 0.45
     - 17.40 / 17.13
     - +0.27
     - 3.10 / 3.10
     - -17.3 / -17.2
   * - 27, 0.65
     - 18.18 / 17.70
     - +0.48
     - 3.05 / 3.06
     - -17.9 / -17.9
