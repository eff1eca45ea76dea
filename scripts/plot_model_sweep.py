#!/usr/bin/env python3
"""Datasheet curves of the model sweep, with the transistor points at tt."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RAIL = "0.5"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model_sweep.py CURVES.json OUT.png")
    data = json.loads(Path(sys.argv[1]).read_text())
    temperatures = data["temperatures"]

    figure, axes = plt.subplots(1, 3, figsize=(9, 2.8), dpi=100)
    panels = [("s21_db", "S21 at 10 GHz (dB)"), ("nf_db", "noise figure (dB)"), ("iip3_dbm", "IIP3 (dBm)")]
    for axis, (name, label) in zip(axes, panels):
        for corner, by_rail in data["curves"].items():
            axis.plot(temperatures, [point[name] for point in by_rail[RAIL]], label=corner, linewidth=1)
        if name == "s21_db":
            for rail, marker in (("0.45", "v"), ("0.65", "^")):
                axis.plot(temperatures, [point[name] for point in data["curves"]["tt"][rail]], ":", color="C0",
                          linewidth=0.8)
            points = [(point["celsius"], point["whole_s21_db"]) for point in data["points"]]
            axis.plot(*zip(*points), "ko", markersize=3, label="tt, transistors")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle("model, vcc 0.5 V (tt dotted at 0.45 and 0.65 V), extracted stages", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
