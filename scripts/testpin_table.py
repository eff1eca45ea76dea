#!/usr/bin/env python3
"""Test-pin readings, their mismatch spread and their settling, from the select bench's run folders."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from record import heading, table

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CODES = ["00", "01", "10", "11"]
SELECTED = {"01": "1", "10": "2"}


def figures(folder):
    """Figures of one run, or the reason that it has none."""
    post = folder / "post.log"
    found = {name: float(value) for name, value in FIGURE.findall(post.read_text())} if post.exists() else {}
    if "settle_us" in found:
        return found, None
    for log in (post, folder / "run.log"):
        if log.exists():
            lines = [line for line in log.read_text().splitlines() if re.search(r"error|snowlark\.post", line, re.I)]
            if lines:
                return None, lines[-1].strip()
    return None, "no figures and no error message" if folder.exists() else "the run folder is missing"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners_run", type=Path, help="--out folder of the run at every corner")
    parser.add_argument("mismatch_run", type=Path, help="--out folder of the run with mismatch")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--mismatch-corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--run", nargs=2, required=True, metavar=("CORNERS", "MISMATCH"),
                        help="the two commands that made the runs")
    arguments = parser.parse_args()

    failures = []
    nominal = {}
    for corner in arguments.corners:
        found, reason = figures(arguments.corners_run / "spec/select" / corner)
        nominal[corner] = found
        if reason:
            failures.append((corner, reason))

    print(heading("Test pin by select code"))
    print("Made by ``make testpin-table``, which runs these commands:")
    print()
    for command in arguments.run:
        print(f"- ``{command}``")
    print()
    print("Every figure comes from the extracted core (stages and bias block), with the inductors and the")
    print("select logic as schematic. test_out is forced to vcc through 1 ohm, as the tester does.")
    print("test_sel[1:0] is driven through 100 ohm with 1 ns edges and steps to 01, 10, 00 and 11 at 5, 10, 15")
    print("and 20 us, after the rails have ramped in 1 us. Each reading is the average over the last 0.5 us of")
    print("its code, and the current into test_out is positive.")
    print()

    print(heading("Readings", "-"))
    rows = []
    for corner in arguments.corners:
        found = nominal[corner]
        if found is None:
            rows.append([corner] + ["failed"] * 8)
            continue
        rows.append([corner, f"{found['pin_00_ua'] * 1e3:.3g}", f"{found['pin_01_ua']:.2f}",
                     f"{found['stage1_01_ma']:.4f}", f"{found['err1_pct']:+.2f}", f"{found['pin_10_ua']:.2f}",
                     f"{found['stage2_10_ma']:.4f}", f"{found['err2_pct']:+.2f}", f"{found['pin_11_ua'] * 1e3:.3g}"])
    print(table(["corner", "00 (nA)", "01 (uA)", "stage 1 (mA)", "error 1 (%)", "10 (uA)", "stage 2 (mA)",
                 "error 2 (%)", "11 (nA)"], rows))
    print()
    print("The error is 20 times the test_out current over the selected stage's current, less one.")
    moves = {corner: _largest_move(found) for corner, found in nominal.items() if found}
    if moves:
        corner = max(moves, key=moves.get)
        print(f"A stage current moves with the select code by at most {moves[corner]:.3f}% ({corner}).")
    print()

    print(heading("Mismatch", "-"))
    print(f"{arguments.samples} mismatch samples with the fixed seeds of ``signoff sim``. Typical is the run without")
    print("mismatch. The lowest and highest sample are given beside the mean and three sigma of the samples.")
    print()
    rows = []
    spans = {code: [] for code in SELECTED}
    slowest_samples = []
    for corner in arguments.mismatch_corners:
        samples = []
        for number in range(1, arguments.samples + 1):
            found, reason = figures(arguments.mismatch_run / "spec/select" / f"{corner}_sample_{number}")
            if found is None:
                failures.append((f"{corner} sample {number}", reason))
            else:
                samples.append(found)
                slowest_samples.append((found["fine_us"], found["settle_us"], f"{corner} sample {number}"))
        typical = nominal.get(corner)
        for code in CODES:
            if not samples or typical is None:
                rows.append([corner, code, f"{len(samples)} of {arguments.samples}"] + ["failed"] * 6)
                continue
            pin = np.array([sample[f"pin_{code}_ua"] for sample in samples])
            sigma = pin.std(ddof=1)
            if code in SELECTED:
                error = np.array([sample[f"err{SELECTED[code]}_pct"] for sample in samples])
                errors = f"{error.min():+.2f} to {error.max():+.2f}"
                spans[code].append((pin.min(), pin.max(), np.abs(error).max()))
            else:
                errors = ""
            digits = 2 if code in SELECTED else 4
            rows.append([corner, code, f"{len(samples)} of {arguments.samples}", f"{pin.min():.{digits}f}",
                         f"{typical[f'pin_{code}_ua']:.{digits}f}", f"{pin.max():.{digits}f}",
                         f"{pin.mean() - 3 * sigma:.{digits}f} to {pin.mean() + 3 * sigma:.{digits}f}",
                         f"{sigma:.{digits}f}", errors])
    print(table(["corner", "code", "samples", "lowest (uA)", "typical (uA)", "highest (uA)",
                 "mean and 3 sigma (uA)", "sigma (uA)", "error, lowest to highest (%)"], rows))
    print()
    if all(spans.values()):
        low = {code: min(span[0] for span in spans[code]) for code in SELECTED}
        high = {code: max(span[1] for span in spans[code]) for code in SELECTED}
        worst = max(span[2] for code in SELECTED for span in spans[code])
        print(f"Over these corners and their samples, code 01 reads from {low['01']:.1f} to {high['01']:.1f} uA and")
        print(f"code 10 from {low['10']:.1f} to {high['10']:.1f} uA, and the error stays within {worst:.2f}%.")
        print()

    print(heading("Settling", "-"))
    print("Time from the select edge until the test_out current stays within 1% (and 0.1%) of its final")
    print("reading. For the change to 00 the band is 1% (and 0.1%) of the reading that it leaves, because the")
    print("final current is leakage.")
    print()
    rows = []
    slowest = None
    for corner in arguments.corners:
        found = nominal[corner]
        if found is None:
            rows.append([corner] + ["failed"] * 3)
            continue
        rows.append([corner] + [f"{found[f'settle_{code}_us'] * 1e3:.1f} / {found[f'fine_{code}_us'] * 1e3:.0f}"
                                for code in ("01", "10", "00")])
        if slowest is None or found["fine_us"] > nominal[slowest]["fine_us"]:
            slowest = corner
    print(table(["corner", "00 to 01, 1% / 0.1% (ns)", "01 to 10 (ns)", "10 to 00 (ns)"], rows))
    print()
    if slowest:
        found = nominal[slowest]
        print(f"The slowest corner is {slowest}, where the reading is within 1% after "
              f"{found['settle_us'] * 1e3:.1f} ns and within 0.1% after {found['fine_us'] * 1e3:.0f} ns.")
        print()
    if slowest_samples:
        fine, _, where = max(slowest_samples)
        settle = max(slowest_samples, key=lambda sample: sample[1])
        print(f"Over the {len(slowest_samples)} mismatch samples the reading is within 1% after at most "
              f"{settle[1] * 1e3:.1f} ns ({settle[2]})")
        print(f"and within 0.1% after at most {fine * 1e3:.0f} ns ({where}).")
        print()

    if failures:
        print(heading("Failed runs", "-"))
        print(table(["run", "message"], [[where, reason] for where, reason in failures]))
        print()
        sys.exit(1)


def _largest_move(found):
    """Largest change of either stage current over the four codes, in percent."""
    moves = []
    for stage in ("stage1", "stage2"):
        values = [found[f"{stage}_{code}_ma"] for code in CODES]
        moves.append(100 * (max(values) - min(values)) / max(values))
    return max(moves)


if __name__ == "__main__":
    main()
