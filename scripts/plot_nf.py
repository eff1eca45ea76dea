#!/usr/bin/env python3
"""Noise figure against frequency at each corner, drawn and tabled from the nfcurve bench's noise tables."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from record import heading, table
from snowlark import rf
from snowlark.files import DataError
from snowlark.post import read_noise

TABLED_GHZ = [8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to draw")
    parser.add_argument("sweeps", nargs="+", help="CORNER=PATH of a noise.txt")
    parser.add_argument("--run", required=True, help="the command that made the tables")
    arguments = parser.parse_args()

    curves, failures = {}, []
    for item in arguments.sweeps:
        corner, _, path = item.partition("=")
        try:
            frequency, inoise = read_noise(Path(path))
            tabled = np.array(TABLED_GHZ) * 1e9
            nf = rf.noise_figure_db(inoise, noiseless_source=True)
            values = [rf.noise_figure_db(np.sqrt(rf.at_frequency(frequency, inoise ** 2, target)),
                                         noiseless_source=True) for target in tabled]
        except (DataError, OSError) as error:
            failures.append((corner, str(error)))
            continue
        curves[corner] = frequency, nf, values

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for number, (corner, (frequency, nf, _)) in enumerate(curves.items()):
        axis.plot(frequency / 1e9, nf, color=f"C{number}", label=corner)
    axis.axvspan(9.5, 10.5, color="0.9")
    axis.axhline(5.0, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlim(8, 12)
    axis.set_ylim(0, 6)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("noise figure, 50 ohm source, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)

    print(heading("Noise figure against frequency"))
    print("Made by ``make nf-curve``, which runs this command and draws the plot with scripts/plot_nf.py:")
    print()
    print(f"- ``{arguments.run}``")
    print()
    print("Every figure comes from the extracted core (stages and bias block), with the inductors and the")
    print("select logic as schematic and the test mux off. The noise figure is from .noise with a 50 ohm")
    print("source from 8 to 12 GHz in 0.1 GHz steps. The source resistor is silent and its noise at 290 K is")
    print("added in the measurement, as in the noise testbench.")
    print()
    print(f".. image:: ../plots/{Path(arguments.output).name}")
    print()
    rows = [[f"{target:.1f}"] + [f"{values[index]:.2f}" for _, _, values in curves.values()]
            for index, target in enumerate(TABLED_GHZ)]
    for low, high in ((9.5e9, 10.5e9), (8e9, 12e9)):
        rows.append([f"highest, {low / 1e9:g} to {high / 1e9:g}"]
                    + [f"{nf[rf.band(frequency, low, high)].max():.2f}" for frequency, nf, _ in curves.values()])
    print(table(["frequency (GHz)"] + list(curves), rows, caption="Noise figure (dB)"))
    print()
    if failures:
        print("No curve was drawn for these corners:")
        print()
        for corner, message in failures:
            print(f"- {corner}: {message}")
        print()
        sys.exit(1)


if __name__ == "__main__":
    main()
