import os

import pya

# the floorplan module is plain Python, so scripts outside KLayout read the same geometry
from floorplan import string_bodies, um

layers = {"GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44, "Metal1": 8, "Metal2": 10,
          "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def place(cell, name, x, y, rotation=0, mirror=False, **params):
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))


def box(cell, layer, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(layers[layer], 0)).insert(shape)


def via_stack(cell, bottom, top, x, y, columns=2, rows=2, pad=0.0):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
          vt1_columns=columns, vt1_rows=rows)
    # a lone single-cut stack needs square pads to meet the metal area rules
    if pad:
        for metal in metals[metals.index(bottom):min(metals.index(top) + 1, 5)]:
            box(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def port(cell, layer, name, x, y):
    cell.shapes(layout.layer(layers[layer], 25)).insert(pya.DText(name, x, y))


def draw_string(cell, x, y_top, width, lengths):
    """rppd segments in series, centred on x, the top of the first head at y_top. Returns the y of
    every head, top of the string first."""
    half = um(width) / 2 - 0.02
    bodies, heads = string_bodies(y_top, lengths)
    for k, (y, length) in enumerate(bodies):
        place(cell, "rppd", x - um(width) / 2, y, w=width, l=f"{length:g}u")
        if k > 0:
            box(cell, "Metal1", x - half, y + length + 0.13, x + half, heads[2 * k - 1][1])
    return heads


def draw_cap(cell, x, y, side):
    place(cell, "cmim", x, y, w=side, l=side)


def write(cell):
    os.makedirs("build/gds", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(f"build/gds/{cell.name}.gds", options)
