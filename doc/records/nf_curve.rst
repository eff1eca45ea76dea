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
     - 3.53
     - 4.62
     - 2.79
     - 3.28
     - 3.95
   * - 8.5
     - 3.32
     - 4.37
     - 2.64
     - 3.08
     - 3.75
   * - 9.0
     - 3.18
     - 4.24
     - 2.53
     - 2.95
     - 3.61
   * - 9.5
     - 3.11
     - 4.21
     - 2.47
     - 2.90
     - 3.54
   * - 10.0
     - 3.10
     - 4.27
     - 2.45
     - 2.91
     - 3.53
   * - 10.5
     - 3.15
     - 4.44
     - 2.47
     - 3.00
     - 3.59
   * - 11.0
     - 3.26
     - 4.69
     - 2.54
     - 3.15
     - 3.71
   * - 11.5
     - 3.44
     - 5.02
     - 2.65
     - 3.37
     - 3.89
   * - 12.0
     - 3.69
     - 5.42
     - 2.80
     - 3.66
     - 4.13
   * - highest, 9.5 to 10.5
     - 3.15
     - 4.44
     - 2.47
     - 3.00
     - 3.59
   * - highest, 8 to 12
     - 3.69
     - 5.42
     - 2.80
     - 3.66
     - 4.13

