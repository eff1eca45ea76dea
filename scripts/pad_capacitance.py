#!/usr/bin/env python3
"""Capacitance of an RF bondpad to the substrate, and the series resistance that gives it a q of 10 at 10 GHz."""
import argparse
import math
import os
import sys
from pathlib import Path

from layer_stack import StackError, read_stack

# dielectrics and heights come from the kit's typical interconnect stack, "sg13g2_typ.itf" (TECHNOLOGY = sg13g2)
STACK = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
EPSILON0 = 8.8541878128e-18  # F/um

# the kit's bondpad pcell by default (bondpad_code.py, sg13g2_tech.json) is an octagon 80 um across its flats. It
# draws TopMetal2 over the whole pad but Metal3 to TopMetal1 only as a ring under the edge, joined by via rows, so
# the pad faces the substrate through Metal3 under the ring and through TopMetal2 inside it.
APOTHEM = 40.0
RING_WIDTH = 4.07  # the pcell's stripeWidth, 2 * (Pad_gR + TV2_a / sqrt 2) on the 5 nm grid
TOP = "TopMetal2"
BOTTOM = "Metal3"
FREQUENCY = 10e9
QUALITY = 10


def below(layers, metal):
    """(thickness, er) of every dielectric between a metal's bottom and the substrate."""
    # a conductor sits on the dielectric listed after it and is embedded in the ones before, so the conductors
    # further down add no height
    for index, (kind, name, _, _) in enumerate(layers):
        if kind == "CONDUCTOR" and name == metal:
            dielectrics = [(thickness, er) for kind, _, thickness, er in layers[index + 1:] if kind == "DIELECTRIC"]
            if not dielectrics:
                raise StackError(f"no dielectric under {metal}")
            return dielectrics
    raise StackError(f"{metal} is not in the layer stack")


def plate(area, dielectrics):
    """Parallel plate through dielectrics in series, area in um2."""
    return EPSILON0 * area / sum(thickness / er for thickness, er in dielectrics)


def edge(perimeter, thickness, height, er):
    """Fringe of an edge of a conductor over a plane: half the edge term 2.80 (T/H)^0.222 of Sakurai and Tamaru,
    "Simple formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices ED-30 (1983),
    fitted within 6% for W/H and T/H from 0.3 to 30. The plate is taken as eps A / H, without their 1.15 on W/H."""
    return EPSILON0 * er * 1.40 * (thickness / height) ** 0.222 * perimeter


def octagon(apothem):
    """Area and perimeter of a regular octagon."""
    side = 2 * apothem * math.tan(math.pi / 8)
    return 4 * apothem * side, 8 * side


def series_resistance(capacitance, frequency=FREQUENCY, quality=QUALITY):
    return 1 / (2 * math.pi * frequency * capacitance * quality)


def pad(layers):
    """Rows of (part, metal, area, height, er, perimeter, plate, fringe), sizes in um and capacitance in farad."""
    thickness = {name: value for kind, name, value, _ in layers if kind == "CONDUCTOR"}
    outer_area, outer_perimeter = octagon(APOTHEM)
    inner_area, _ = octagon(APOTHEM - RING_WIDTH)
    rows = []
    for part, metal, area in [("ring", BOTTOM, outer_area - inner_area), ("roof", TOP, inner_area)]:
        dielectrics = below(layers, metal)
        height = sum(value for value, _ in dielectrics)
        rows.append([part, metal, area, height, height / sum(t / er for t, er in dielectrics), 0.0,
                     plate(area, dielectrics), 0.0])

    # the outer edge is the whole via-stacked wall from the bottom of the ring to the top of TopMetal2, while the
    # ring's inner edge is left out because its field mostly takes the place of the roof's next to it
    ring = rows[0]
    wall = rows[1][3] + thickness[TOP] - ring[3]
    ring[5] = outer_perimeter
    ring[7] = edge(outer_perimeter, wall, ring[3], ring[4])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stack", type=Path, help=f"layer-stack file (default: $PDK_ROOT/{STACK})")
    arguments = parser.parse_args(argv)

    stack_path = arguments.stack or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STACK
    try:
        rows = pad(read_stack(stack_path))
    except StackError as error:
        print(f"pad_capacitance.py: {error}", file=sys.stderr)
        return 1

    line = "{:<6} {:<10} {:>11} {:>12} {:>7} {:>15} {:>11} {:>12} {:>11}"
    print(line.format("part", "metal", "area (um2)", "height (um)", "er eff", "perimeter (um)", "plate (fF)",
                      "fringe (fF)", "total (fF)"))
    for part, metal, area, height, er, perimeter, capacitance, fringe in rows:
        print(line.format(part, metal, f"{area:.1f}", f"{height:.2f}", f"{er:.3f}",
                          f"{perimeter:.1f}" if perimeter else "", f"{capacitance * 1e15:.2f}",
                          f"{fringe * 1e15:.2f}", f"{(capacitance + fringe) * 1e15:.2f}"))
    plates = sum(row[6] for row in rows)
    fringes = sum(row[7] for row in rows)
    print(line.format("pad", "", *[""] * 4, f"{plates * 1e15:.2f}", f"{fringes * 1e15:.2f}",
                      f"{(plates + fringes) * 1e15:.2f}"))
    print(f"series r for a q of {QUALITY} at {FREQUENCY / 1e9:g} GHz: "
          f"{series_resistance(plates + fringes):.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
