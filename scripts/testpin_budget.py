#!/usr/bin/env python3
"""Test-pin error by source: the testpin bench with mismatch on one group of devices at a time."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from record import heading, table

ROOT = Path(__file__).resolve().parent.parent
DEVICES = re.compile(r"^(x\S+)\s.*\b(npn13G2|rppd|rsil|cap_cmim|sg13_lv_nmos|sg13_hv_nmos|sg13_hv_pmos)\b")
CELLS = ["lna_stage1", "lna_stage2", "bias"]

# each source keeps the mismatch of the instances that its pattern names in the cells it lists
SOURCES = {
    "replica npn13G2 area": (["lna_stage1", "lna_stage2"], r"xqr[ab]"),
    "stage npn13G2 area": (["lna_stage1", "lna_stage2"], r"xq\d+"),
    "stage and replica rppd": (["lna_stage1", "lna_stage2"], r"xr\w*"),
    "replica switch": (["lna_stage1", "lna_stage2"], r"xsw"),
    "bias block": (["bias"], r".*"),
}
SUMMARY = re.compile(r"^testpin (\S+) mismatch: (.*)$", re.M)
RANGE = re.compile(r"(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)")


def silence(text, keep):
    lines = []
    for line in text.split("\n"):
        match = DEVICES.match(line)
        if match and not re.fullmatch(keep, match.group(1)) and "mm_ok" not in line:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def copy_project(folder, cells, keep):
    if folder.exists():
        shutil.rmtree(folder)
    for part in ["benches", "cells", "signoff", "snowlark", "spice"]:
        shutil.copytree(ROOT / part, folder / part)
    for cell in CELLS:
        path = folder / "cells" / f"{cell}.sp"
        path.write_text(silence(path.read_text(), keep if cell in cells else r"(?!)"))


def sigmas(folder, corner, samples):
    command = ["signoff", "sim", "signoff/snowlark.toml", "testpin", "--schematic", "--corner", corner,
               "--samples", str(samples)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    summary = [m for m in SUMMARY.finditer(result.stdout) if m.group(1) == corner]
    if result.returncode != 0 or not summary:
        sys.exit(f"testpin_budget.py: no mismatch summary from {' '.join(command)} in {folder}\n{result.stdout[-2000:]}")
    figures = {name: (float(low), float(high), float(sigma)) for name, low, high, sigma in RANGE.findall(summary[0].group(2))}
    for name in ["err1_pct", "err2_pct"]:
        if name not in figures:
            sys.exit(f"testpin_budget.py: {name} missing from the summary in {folder}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args()

    rows = []
    for source, (cells, keep) in SOURCES.items():
        folder = (arguments.run / re.sub(r"\W+", "_", source)).resolve()
        copy_project(folder, cells, keep)
        figures = sigmas(folder, arguments.corner, arguments.samples)
        rows.append((source, figures["err1_pct"][2], figures["err2_pct"][2]))

    print(heading(f"Test-pin error by source at {arguments.corner}"))
    print(f"Made by ``make testpin-budget`` (scripts/testpin_budget.py), schematic. Each row is the testpin")
    print(f"bench at {arguments.corner} with {arguments.samples} mismatch samples in a copy of the project in which only that")
    print("source's devices keep their mismatch. Figures are the sigma of each stage's error in percent.")
    print()
    total = [sum(row[index] ** 2 for row in rows) ** 0.5 for index in (1, 2)]
    print(table(["source", "stage 1 sigma (%)", "stage 2 sigma (%)"],
                [[source, f"{first:.2f}", f"{second:.2f}"] for source, first, second in rows]
                + [["root sum of squares", f"{total[0]:.2f}", f"{total[1]:.2f}"]]))


if __name__ == "__main__":
    main()
