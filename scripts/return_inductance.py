#!/usr/bin/env python3
"""Partial inductance of each stage's emitter return, from the geometry that layout/stage.py draws."""
import argparse
import importlib.util
import math
import os
import sys
from pathlib import Path

from layer_stack import StackError, read_stack

ROOT = Path(__file__).resolve().parent.parent
STAGES = ["lna_stage1", "lna_stage2"]

# metal thicknesses come from the kit's typical interconnect stack, "sg13g2_typ.itf" (TECHNOLOGY = sg13g2)
STACK = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


class GeometryError(Exception):
    pass


def bar_inductance(length, width, thickness):
    """Partial self-inductance in henry of a straight bar of rectangular section, sizes in metres (Grover,
    "Inductance Calculations: Working Formulas and Tables", straight conductors). The formula holds for a
    bar longer than it is wide, so for the square plates it is a rough figure."""
    section = width + thickness
    return 2e-7 * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def parallel(inductances):
    # mutual inductance between the straps of a segment is neglected, so straps side by side whose
    # currents run the same way come out low
    return 1 / sum(1 / inductance for inductance in inductances)


def thicknesses(path):
    try:
        layers = read_stack(path)
    except StackError as error:
        raise GeometryError(str(error)) from None
    return {name: thickness for kind, name, thickness, _ in layers if kind == "CONDUCTOR"}


def read_floorplan(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("floorplan", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise GeometryError(f"{path}: {type(error).__name__}: {error}") from None
    if not callable(getattr(module, "return_segments", None)):
        raise GeometryError(f"{path}: no return_segments()")
    return module


def estimate(floorplan, stack, stage):
    """Rows of (segment, metal, straps, length, width, thickness, one strap's and the segment's henry)."""
    try:
        segments = floorplan.return_segments(stage)
    except Exception as error:
        raise GeometryError(f"return_segments({stage!r}): {type(error).__name__}: {error}") from None
    if not segments:
        raise GeometryError(f"return_segments({stage!r}) gives no segment")
    rows = []
    for segment, straps in segments:
        inductances = []
        for metal, count, length, width in straps:
            if metal not in stack:
                raise GeometryError(f"{stage} {segment}: {metal} is not in the layer stack")
            if not (count >= 1 and length > 0 and width > 0):
                raise GeometryError(f"{stage} {segment}: {count} straps of {length} by {width} um")
            thickness = stack[metal]
            strap = bar_inductance(length * 1e-6, width * 1e-6, thickness * 1e-6)
            inductances += [strap] * count
            rows.append([segment, metal, count, length, width, thickness, strap, None])
        rows[-1][-1] = parallel(inductances)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--floorplan", type=Path, default=ROOT / "layout/floorplan.py")
    parser.add_argument("--stack", type=Path, help=f"layer-stack file (default: $PDK_ROOT/{STACK})")
    arguments = parser.parse_args(argv)

    stack_path = arguments.stack or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STACK
    try:
        stack = thicknesses(stack_path)
        floorplan = read_floorplan(arguments.floorplan)
        tables = {stage: estimate(floorplan, stack, stage) for stage in STAGES}
    except GeometryError as error:
        print(f"return_inductance.py: {error}", file=sys.stderr)
        return 1

    line = "{:<11} {:<25} {:<7} {:>6} {:>8} {:>8} {:>7} {:>10} {:>12}"
    print(line.format("stage", "segment", "metal", "straps", "l (um)", "w (um)", "t (um)", "strap (pH)", "segment (pH)"))
    for stage, rows in tables.items():
        for segment, metal, count, length, width, thickness, strap, total in rows:
            print(line.format(stage, segment, metal, count, f"{length:.2f}", f"{width:.2f}", f"{thickness:.2f}",
                              f"{strap * 1e12:.2f}", "" if total is None else f"{total * 1e12:.2f}"))
        print(line.format(stage, "total", *[""] * 6, f"{sum(row[-1] or 0 for row in rows) * 1e12:.1f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
