#!/usr/bin/env python3
"""Gain, noise figure and IIP3 from the model over temperature and collector rail, against transistor points."""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from record import heading, table  # noqa: E402
from snowlark.model import Amplifier  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
TEMPERATURES = np.arange(-40, 126, 5.0)
RAILS = [0.45, 0.5, 0.65]
POINT = re.compile(r"temp_(-?[\d.]+)_vdd_([\d.]+)$")


def load(path):
    if not path.exists():
        sys.exit(f"model_sweep.py: {path} is missing; the model bench did not run there")
    return Amplifier.from_dict(json.loads(path.read_text()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with model_CORNER runs and the tt transistor points")
    parser.add_argument("--curves", type=Path, required=True, help="json of the curves, for the plot script")
    parser.add_argument("--run", required=True, help="command lines that made the runs, for the record")
    arguments = parser.parse_args()

    curves = {}
    for corner in CORNERS:
        amplifier = load(arguments.runs / f"model_{corner}/spec/model/{corner}/model.json")
        curves[corner] = {f"{rail:g}": [amplifier.at(celsius, rail) for celsius in TEMPERATURES] for rail in RAILS}

    reference = load(arguments.runs / "model_tt/spec/model/tt/model.json")
    points = []
    for folder in sorted((arguments.runs / "model_points/spec/model").iterdir()):
        match = POINT.search(folder.name)
        if not match:
            continue
        celsius, rail = float(match[1]), float(match[2])
        transistor = load(folder / "model.json")
        figures = folder / "figures.json"
        if not figures.exists():
            sys.exit(f"model_sweep.py: {figures} is missing")
        whole = json.loads(figures.read_text())["s21_whole_db"]
        predicted = reference.at(celsius, rail)
        anchored = transistor.at()
        points.append({"celsius": celsius, "rail": rail, "model": predicted, "block": anchored,
                       "whole_s21_db": whole})
    if not points:
        sys.exit("model_sweep.py: no transistor points under model_points")

    arguments.curves.write_text(json.dumps({"temperatures": TEMPERATURES.tolist(), "curves": curves,
                                            "points": points}, indent=1))

    print(heading("Model sweep over temperature and collector rail"))
    print("Made by ``make model-sweep`` (scripts/model_sweep.py) from the model fitted at each corner's own point")
    print(f"from the extracted stages. Runs: {arguments.run}.")
    print()
    print("Extremes of the model over -40 to 125 C and a collector rail of 0.45 to 0.65 V, at each corner's")
    print("process (model).")
    print()
    rows = []
    for corner, by_rail in curves.items():
        values = [point for series in by_rail.values() for point in series]
        gains = [point["s21_db"] for point in values]
        rows.append([corner, f"{min(gains):.2f} / {max(gains):.2f}", f"{max(point['nf_db'] for point in values):.2f}",
                     f"{min(point['iip3_dbm'] for point in values):.1f}"])
    print(table(["corner", "S21 at 10 GHz, lowest / highest (dB)", "noise figure, highest (dB)", "IIP3, lowest (dBm)"],
                rows))
    print()
    print("The model fitted at tt against transistor points at tt. The transistor S21 is the whole extracted")
    print("circuit's at 10 GHz from the model bench at that point. The block column is the model fitted at the")
    print("point itself, so its noise figure and IIP3 come from block simulations there, not from the whole")
    print("circuit.")
    print()
    rows = []
    for point in points:
        model, block = point["model"], point["block"]
        whole = point["whole_s21_db"]
        rows.append([f"{point['celsius']:g}, {point['rail']:g}", f"{model['s21_db']:.2f} / {whole:.2f}",
                     f"{model['s21_db'] - whole:+.2f}", f"{model['nf_db']:.2f} / {block['nf_db']:.2f}",
                     f"{model['iip3_dbm']:.1f} / {block['iip3_dbm']:.1f}"])
    print(table(["temperature (C), rail (V)", "S21 model / transistors (dB)", "error (dB)",
                 "noise figure model / block (dB)", "IIP3 model / block (dBm)"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
