#!/usr/bin/env python3
"""Plot S21, S11 and S22 of the sp testbench's Touchstone files, one curve a corner."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from snowlark.files import read_touchstone
from snowlark.rf import db


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("sweeps", nargs="+", help="CORNER=PATH of an sp.s2p")
    parser.add_argument("--source", default="schematic", help="what was simulated, for the titles")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharex=True)
    for number, item in enumerate(arguments.sweeps):
        corner, _, path = item.partition("=")
        frequency, s = read_touchstone(Path(path))
        color = f"C{number}"
        axes[0].plot(frequency / 1e9, db(s[:, 1, 0]), color=color, label=corner)
        axes[1].plot(frequency / 1e9, db(s[:, 0, 0]), color=color)
        axes[1].plot(frequency / 1e9, db(s[:, 1, 1]), color=color, linestyle="--")

    for axis, title in zip(axes, ("S21 (dB)", "S11 solid, S22 dashed (dB)")):
        axis.axvspan(9.5, 10.5, color="0.9")
        axis.set_xlim(2, 20)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(-10, 25)
    axes[1].set_ylim(-25, 0)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"test mux off, {arguments.source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
