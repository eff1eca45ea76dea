#!/usr/bin/env python3
"""Record of the openpin bench: each stage selected with test_out forced and left open, and S21 at 10 GHz."""
import argparse
import re
import sys
from pathlib import Path

from record import heading, table

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NEEDED = ["s21_off_db", "s21_open1_db", "s21_open2_db", "s21_shift_db"]
for stage in (1, 2):
    NEEDED += [f"pin{stage}_ua", f"stage{stage}_ma", f"stage{stage}_vce", f"rep{stage}_vce", f"rep{stage}_vbe",
               f"open_out{stage}_v", f"open_rep{stage}_ua", f"open_stage{stage}_ma", f"open_stage{stage}_vce",
               f"open_rep{stage}_vce", f"open_rep{stage}_vbe"]


def figures(folder):
    """Figures of one run from its ngspice and post logs, or the reason that it has none."""
    found = {}
    for log in ("run.log", "post.log"):
        if (folder / log).exists():
            found.update({name: float(value) for name, value in FIGURE.findall((folder / log).read_text())})
    missing = [name for name in NEEDED if name not in found]
    if not missing:
        return found, None
    for log in ("post.log", "run.log"):
        if (folder / log).exists():
            lines = [line for line in (folder / log).read_text().splitlines() if re.search(r"error", line, re.I)]
            if lines:
                return None, lines[-1].strip()
    return None, f"no {missing[0]}" if folder.exists() else "the run folder is missing"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="--out folder of the openpin run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--run", required=True, help="the command that made the run")
    arguments = parser.parse_args()

    results, failures = {}, []
    for corner in arguments.corners:
        found, reason = figures(arguments.run_folder / "spec/openpin" / corner)
        if found is None:
            failures.append((corner, reason))
        else:
            results[corner] = found

    print(heading("Test pin left open"))
    print("Made by ``make testpin-open``, which runs this command:")
    print()
    print(f"- ``{arguments.run}``")
    print()
    print("Every figure comes from the extracted core (stages and bias block), with the inductors and the")
    print("select logic as schematic. Forced means test_out held at vcc through the tester's 1 ohm, and open")
    print("means 1 Tohm in its place. The dc figures are read 3 us after a 1 us ramp of the rails, with the")
    print("stage selected from the start. An open pin takes no collector current, so the open replica's")
    print("current is its emitter current, the forced test_out current scaled by the drop from the emitter of")
    print("replica unit a to the switch.")
    print()

    for stage in (1, 2):
        print(heading(f"Stage {stage} selected", "-"))
        rows = []
        for corner, found in results.items():
            rows.append([corner, f"{found[f'open_out{stage}_v']:.3f}",
                         f"{found[f'rep{stage}_vce']:.3f} / {found[f'open_rep{stage}_vce']:.3f}",
                         f"{found[f'rep{stage}_vbe']:.3f} / {found[f'open_rep{stage}_vbe']:.3f}",
                         f"{found[f'pin{stage}_ua']:.1f} / {found[f'open_rep{stage}_ua']:.2f}",
                         f"{found[f'stage{stage}_ma']:.4f} / {found[f'open_stage{stage}_ma']:.4f}",
                         f"{found[f'stage{stage}_vce']:.3f} / {found[f'open_stage{stage}_vce']:.3f}"])
        print(table(["corner", "test_out open (V)", "replica VCE, forced / open (V)",
                     "replica VBE, forced / open (V)", "replica current, forced / open (uA)",
                     f"stage {stage} current, forced / open (mA)", f"stage {stage} VCE, forced / open (V)"], rows))
        print()

    print(heading("S21 at 10 GHz", "-"))
    print("The mux is off with test_out forced in the reference case. The change is the largest of the two")
    print("selected cases against it.")
    print()
    rows = [[corner, f"{found['s21_off_db']:.3f}", f"{found['s21_open1_db']:.3f}", f"{found['s21_open2_db']:.3f}",
             f"{found['s21_shift_db']:.3f}"] for corner, found in results.items()]
    print(table(["corner", "mux off (dB)", "stage 1 selected, open (dB)", "stage 2 selected, open (dB)",
                 "largest change (dB)"], rows))
    print()

    if failures:
        print(heading("Failed runs", "-"))
        print(table(["corner", "message"], [list(failure) for failure in failures]))
        print()
        sys.exit(1)


if __name__ == "__main__":
    main()
