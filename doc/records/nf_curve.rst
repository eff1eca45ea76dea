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
     - 2.92
     - 3.79
     - 2.36
     - 2.69
     - 3.32
   * - 8.5
     - 2.82
     - 3.69
     - 2.29
     - 2.60
     - 3.21
   * - 9.0
     - 2.76
     - 3.65
     - 2.24
     - 2.55
     - 3.15
   * - 9.5
     - 2.73
     - 3.68
     - 2.22
     - 2.54
     - 3.12
   * - 10.0
     - 2.75
     - 3.76
     - 2.23
     - 2.57
     - 3.14
   * - 10.5
     - 2.80
     - 3.90
     - 2.26
     - 2.64
     - 3.20
   * - 11.0
     - 2.89
     - 4.08
     - 2.32
     - 2.75
     - 3.29
   * - 11.5
     - 3.01
     - 4.31
     - 2.41
     - 2.90
     - 3.43
   * - 12.0
     - 3.18
     - 4.57
     - 2.53
     - 3.09
     - 3.61
   * - highest, 9.5 to 10.5
     - 2.80
     - 3.90
     - 2.26
     - 2.64
     - 3.20
   * - highest, 8 to 12
     - 3.18
     - 4.57
     - 2.53
     - 3.09
     - 3.61

