#!/usr/bin/env python3
"""Two-tone intercept of the whole circuit, extrapolated from slopes, against the model's IIP3."""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from record import heading, table

LINE = re.compile(r"^twotone tt ptone=(-?[\d.]+): (.*)$", re.M)
FIGURES = ("pin_dbm", "pout_dbm", "im3_dbm", "iip3_dbm")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="what signoff sim printed for the twotone bench")
    parser.add_argument("model", type=Path, help="figures.json of the model bench at tt")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args()

    rows = []
    for match in LINE.finditer(arguments.output.read_text()):
        figures = dict(item.split("=") for item in match[2].split(", "))
        if not all(name in figures for name in FIGURES):
            sys.exit(f"twotone_record.py: ptone={match[1]} lacks some of {', '.join(FIGURES)}")
        rows.append({name: float(figures[name]) for name in FIGURES})
    if len(rows) < 2:
        sys.exit(f"twotone_record.py: {len(rows)} input powers in {arguments.output}, at least 2 needed")
    rows.sort(key=lambda row: row["pin_dbm"])
    model = json.loads(arguments.model.read_text())["iip3_dbm"]

    pin = np.array([row["pin_dbm"] for row in rows])
    pout = np.array([row["pout_dbm"] for row in rows])
    im3 = np.array([row["im3_dbm"] for row in rows])
    fundamental_slope = np.polyfit(pin, pout, 1)[0]
    product_slope = np.polyfit(pin, im3, 1)[0]

    # lines of slope 1 and 3 through the points, met at the intercept
    gain = np.mean(pout - pin)
    offset = np.mean(im3 - 3 * pin)
    intercept = (gain - offset) / 2

    print(heading("Two-tone intercept"))
    print(f"Made by ``make twotone`` (scripts/twotone_record.py). Runs: {arguments.run}. Tones at 10.0 and 10.1 GHz")
    print("into the whole circuit at tt (extracted stages and bias block), 12 ns transient at 2.5 ps steps, the")
    print("last 10 ns read by a DFT. The model's IIP3 takes the emitter feedback at a 10 MHz spacing.")
    print()
    print(table(["tone in (dBm)", "tone out (dBm)", "larger third-order product (dBm)", "IIP3 from this point (dBm)"],
                [[f"{row['pin_dbm']:.1f}", f"{row['pout_dbm']:.2f}", f"{row['im3_dbm']:.2f}", f"{row['iip3_dbm']:.2f}"]
                 for row in rows]))
    print()
    print(f"The fitted slopes are {fundamental_slope:.2f} for the tone and {product_slope:.2f} for the product.")
    print(f"Lines of slope 1 and 3 through the points meet at an IIP3 of {intercept:.1f} dBm (transistors),")
    print(f"against {model:.1f} dBm from the model at tt, a difference of {model - intercept:+.1f} dB.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
