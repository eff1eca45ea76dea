Noise figure against frequency
==============================

Made by ``make nf-curve``, which runs this command and draws the plot with scripts/plot_nf.py:

- ``signoff sim -j 2 signoff/snowlark.toml nfcurve --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0``

Every figure comes from the extracted core (stages and bias block), with the inductors and the
select logic as schematic and the test mux off. The noise figure is from .noise with a 50 ohm
source from 8 to 12 GHz in 0.1 GHz steps. The source resistor is silent and its noise at 290 K is
added in the measurement, as in the noise testbench.

.. image:: ../plots/noise_figure.png

.. list-table:: Noise figure (dB)
   :header-rows: 1

   * - frequency (GHz)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - 8.0
     - 3.31
     - 4.27
     - 2.69
     - 3.03
     - 3.77
   * - 8.5
     - 3.10
     - 4.05
     - 2.53
     - 2.83
     - 3.55
   * - 9.0
     - 2.97
     - 3.96
     - 2.42
     - 2.73
     - 3.42
   * - 9.5
     - 2.91
     - 3.98
     - 2.36
     - 2.70
     - 3.35
   * - 10.0
     - 2.92
     - 4.09
     - 2.34
     - 2.74
     - 3.36
   * - 10.5
     - 2.99
     - 4.29
     - 2.37
     - 2.85
     - 3.43
   * - 11.0
     - 3.12
     - 4.55
     - 2.45
     - 3.03
     - 3.56
   * - 11.5
     - 3.31
     - 4.87
     - 2.56
     - 3.25
     - 3.75
   * - 12.0
     - 3.54
     - 5.23
     - 2.72
     - 3.53
     - 3.98
   * - highest, 9.5 to 10.5
     - 2.99
     - 4.29
     - 2.37
     - 2.85
     - 3.43
   * - highest, 8 to 12
     - 3.54
     - 5.23
     - 2.72
     - 3.53
     - 3.98

