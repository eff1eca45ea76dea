#!/usr/bin/env python3
"""Mean, sigma and worst of each stage's test-pin error over the samples of one signoff sim run."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from record import heading, row, table

FIGURE = re.compile(r"^\s*(err1_pct|err2_pct)\s*=\s*(\S+)\s*$", re.M)


def read_samples(folder, corner):
    runs = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        sys.exit(f"testpin_record.py: no samples of {corner} in {folder}")
    values = []
    failed = []
    for run in runs:
        log = run / "run.log"
        if not log.exists():
            sys.exit(f"testpin_record.py: {log} is missing")
        found = dict(FIGURE.findall(log.read_text()))
        if set(found) != {"err1_pct", "err2_pct"}:
            failed.append((run.name, first_error(log)))
            continue
        values.append((float(found["err1_pct"]), float(found["err2_pct"])))
    if not values:
        sys.exit(f"testpin_record.py: no sample of {corner} printed err1_pct and err2_pct")
    return np.array(values), failed


def first_error(log):
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower() or "too small" in line:
            return line.strip()
    return "no figures and no error line"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the testpin folder of a signoff sim run")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--run", required=True, help="the command that made the samples")
    arguments = parser.parse_args()

    print(heading("Test-pin error over 300 samples"))
    print(f"Made by ``{arguments.run}`` on the extracted core. The error is 20 times the test_out current over the")
    print("selected stage's current, less one. The limit of the specification is 10% at every sample.")
    print()
    print(table(["corner", "samples", "stage 1 mean / sigma (%)", "stage 2 mean / sigma (%)", "worst (%)", "beyond 8%",
                 "beyond 10%", "failed"]))
    failures = []
    for corner in arguments.corners:
        values, failed = read_samples(arguments.folder, corner)
        failures += failed
        spreads = [f"{values[:, column].mean():+.2f} / {values[:, column].std(ddof=1):.2f}" for column in range(2)]
        print(row([corner, len(values), *spreads, f"{np.abs(values).max():.2f}",
                   int((np.abs(values) > 8).any(axis=1).sum()), int((np.abs(values) > 10).any(axis=1).sum()),
                   len(failed)]))
    if failures:
        print()
        print("Samples that printed no error, with the first error line of their log:")
        print()
        for name, line in failures:
            print(f"- {name}: ``{line}``")


if __name__ == "__main__":
    main()
