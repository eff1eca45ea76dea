import os
import sys

import pya

# the floorplan module is plain Python, so scripts outside KLayout read the same geometry
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from floorplan import (  # noqa: E402
    ballast_top, bank, bypass_sheet, cap_slots, column_x, columns, drop_columns, drop_width, emit_port, emitter_bus,
    emitter_y, feed_pitch, feeds, pitch, replicas, riser_top, riser_width, segment_gap, sizes, spine, stage_levels,
    strap_width, string_bodies, tap_bar, um, unit_columns)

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


def draw_ballast(cell, x, y_top, width, length):
    return draw_string(cell, x, y_top, width, [length] * 4)


def tie_dummy(cell, x, heads, half, left, rail_y):
    """Every head of a dummy string onto a side line that runs to a ground rail at rail_y."""
    side = x - 3.5 if left else x + 3.0
    for y1, y2 in heads:
        box(cell, "Metal1", side, y1, x + (half if left else -half), y2)
    box(cell, "Metal1", side, min(heads[-1][0], rail_y), side + 0.5, max(heads[0][1], rail_y))
    return side


def draw_cap(cell, x, y, side):
    place(cell, "cmim", x, y, w=side, l=side)


def ground_straps(cell, y1, y2, x2):
    y = y1 + 2.0
    while y + 8.0 < y2:
        box(cell, "Metal5", spine[0], y, x2, y + 8.0)
        y += 20.0


def draw_units(cell, name):
    """The unit row: npn13G2, its base strap and its ballast string a column."""
    width, length = sizes[name]["ballast"]
    half = um(width) / 2 - 0.02
    base_y = -4.2

    for i in range(columns):
        x = column_x(i)
        place(cell, "npn13G2", x, 0, Nx=1)
        heads = draw_ballast(cell, x, ballast_top, width, length)
        bottom = heads[-1]
        top = heads[0]

        if i in (0, columns - 1):
            # dummy: every terminal and every ballast head on gnd, through the lower rail
            rail_top = bottom[0] - 3.8
            box(cell, "Metal1", x - 0.5, -1.26, x + 0.5, 1.25)
            side = tie_dummy(cell, x, heads, half, i == 0, rail_top - 0.1)
            box(cell, "Metal1", side, -1.3, x + (0.975 if i == 0 else -0.975), -1.0)
            box(cell, "Metal1", side, rail_top, side + 0.5, -1.0)
            continue

        box(cell, "Metal1", x - 1.3, -4.6, x - 0.8, -1.02)
        via_stack(cell, "Metal2", "Metal3", x, 0)
        box(cell, "Metal3", x - riser_width / 2, emitter_y, x + riser_width / 2, riser_top)
        box(cell, "Metal1", x - half, top[0], x + half, -6.7)
        if i in replicas:
            # named, so that the operating-point testbench finds the replica emitters after extraction
            port(cell, "Metal3", "rep_emita" if i == replicas[0] else "rep_emitb", x, -3.5)
            box(cell, "Metal1", x - 0.5, 1.01, x + 0.5, 3.4)
            via_stack(cell, "Metal1", "Metal5", x, 3.0)
            via_stack(cell, "Metal1", "Metal5", x - 1.35, -2.5)
            box(cell, "Metal5", x - 1.7, -9.7, x - 1.0, -2.15)
            via_stack(cell, "Metal1", "Metal3", x, emitter_y)
            box(cell, "Metal1", x - 0.6, bottom[0] - 0.875, x + 0.6, bottom[1])
            via_stack(cell, "Metal1", "Metal5", x, bottom[0] - 0.77, 3, 1)
        else:
            box(cell, "Metal1", x - 0.5, 1.01, x + 0.5, 5.6)
            via_stack(cell, "Metal1", "Metal4", x, 5.3)
            via_stack(cell, "Metal1", "TopMetal1", x - 1.4, base_y)
            via_stack(cell, "Metal1", "Metal4", x, emitter_y)
            box(cell, "Metal1", x - 0.5, bottom[0] - 2.9, x + 0.5, bottom[1])


def draw_stage(name):
    size = sizes[name]
    cell = layout.create_cell(name)
    draw_units(cell, name)
    levels = stage_levels(name)
    rail_bottom, rail_top = levels["rail"]
    right = column_x(columns - 1) + 3.75
    middle = (column_x(replicas[0]) + column_x(replicas[1])) / 2

    # buses over the unit row
    col_end = column_x(columns - 1) + 0.6 if name == "lna_stage2" else column_x(columns - 2) + 1.0
    box(cell, "Metal4", column_x(1) - 1.0, 4.3, col_end, 6.3)
    # the base bus is on TopMetal1 for its low sheet resistance, since every ohm in series with the
    # base adds to the noise figure and the extraction carries no wire resistance
    bus_left = 24.45 if name == "lna_stage1" else 26.4
    box(cell, "TopMetal1", bus_left, -5.25, column_x(columns - 2) + 0.5, -3.15)
    box(cell, "Metal4", column_x(1) - 3.0, emitter_bus[0], column_x(columns - 2) + 3.0, emitter_bus[1])
    port(cell, "Metal4", "col", middle, 5.3)

    # emitter bypass row below the units
    # the emitter bus comes down between the columns to a Metal4 bar, whose TopMetal1 stacks reach
    # the top plates
    tap_y = levels["tap"]
    for i in drop_columns:
        x = column_x(i) + pitch / 2
        box(cell, "Metal4", x - drop_width / 2, tap_y, x + drop_width / 2, emitter_bus[1])
        if i % 2:
            via_stack(cell, "Metal4", "TopMetal1", x, tap_y, 3, 3)
    box(cell, "Metal4", column_x(drop_columns[0]) + pitch / 2 - 1.2, tap_y - tap_bar / 2,
        column_x(drop_columns[-1]) + pitch / 2 + 1.2, tap_y + tap_bar / 2)
    bypass_top = levels["bypass_top"]
    side = um(size["bypass_cap"])
    for x in cap_slots[1:]:
        draw_cap(cell, x, bypass_top - side, size["bypass_cap"])
    box(cell, "TopMetal1", cap_slots[1], bypass_top - 3.0, cap_slots[-1] + side, tap_y + 1.47)

    # return: the bottom plates and the ballast feet on one Metal5 sheet, which leaves the stage at the
    # middle of its lower edge, so each half of the row returns over its own half of the sheet
    # every foot has its own Metal5 strap to the sheet, since a Metal1 rail along the row would add
    # about 20 fF across the return
    box(cell, "Metal5", *bypass_sheet(name))
    return_mid = sum(levels["return"]) / 2
    for i in unit_columns:
        x = column_x(i)
        via_stack(cell, "Metal1", "Metal5", x, return_mid)
        box(cell, "Metal5", x - strap_width / 2, bypass_top, x + strap_width / 2, return_mid + 0.3)
    port(cell, "Metal5", "emit", *emit_port(name))
    bottom = bypass_top - side - 1.0

    # collector side: damping resistor into its dc-block, supply bank
    plate_bottom = 16.0
    draw_damping(cell, size, plate_bottom)
    draw_cap(cell, cap_slots[0], plate_bottom, size["damping_cap"])

    side = um(size["supply_cap"])
    for x in cap_slots[1:]:
        draw_cap(cell, x, plate_bottom, size["supply_cap"])
    supply_top = plate_bottom + side
    box(cell, "TopMetal1", cap_slots[1], supply_top - 4.0, cap_slots[-1] + side, supply_top - 0.02)
    box(cell, "Metal5", cap_slots[0] - 0.6, plate_bottom - 0.6, cap_slots[-1] + side + 0.6, supply_top + 0.6)
    ground_straps(cell, plate_bottom, supply_top, cap_slots[0])
    port(cell, "TopMetal1", "sup", cap_slots[2] + side / 2, supply_top - 2.0)

    feed_width, feed_length = size["supply_feed"]
    feed_xs = [cap_slots[1] + 4 + 26 * k for k in range(size["supply_feeds"])]
    for x in feed_xs:
        place(cell, "rppd", x, supply_top + 3.4, w=feed_width, l=feed_length)
        via_stack(cell, "Metal1", "TopMetal1", x + 10, supply_top + 2.0)
        box(cell, "Metal1", x + 9.5, supply_top + 1.69, x + 10.5, supply_top + 3.27)
        box(cell, "TopMetal1", x + 8.5, supply_top - 1.0, x + 11.5, supply_top + 3.05)
    feed_top = supply_top + 3.4 + um(feed_length)
    box(cell, "Metal1", feed_xs[0] + 0.02, feed_top + 0.13, feed_xs[-1] + um(feed_width) - 0.02, feed_top + 1.0)
    port(cell, "Metal1", "vcc", cap_slots[1] + 20, feed_top + 0.6)

    # ground rail and spine, tapped to the substrate
    box(cell, "Metal1", spine[0], rail_bottom, right + 0.5, rail_top)
    for x in [column_x(i) for i in range(columns)] + [30.0 + 8.0 * k for k in range(4)]:
        place(cell, "ptap1", x - 0.5, rail_bottom + 0.25, w="1u", l="1u")
    box(cell, "Metal1", spine[0], bottom, spine[1], supply_top)
    box(cell, "Metal5", spine[0], bottom, spine[1], supply_top)
    y = bottom + 5.0
    while y < supply_top - 5.0:
        place(cell, "ptap1", spine[0] + 1.5, y - 2.0, w="1u", l="1u")
        via_stack(cell, "Metal1", "Metal5", spine[0] + 2.0, y + 1.0)
        y += 10.0
    port(cell, "Metal1", "gnd", spine[0] + 2.0, 0)

    draw_replica(cell, name, size, levels)
    if name == "lna_stage1":
        draw_input_stage1(cell, name, size, plate_bottom)
        draw_tank(cell, size, middle, plate_bottom)
    else:
        draw_input_stage2(cell, size)
        draw_output_stage2(cell, size, plate_bottom)
    return cell


def draw_damping(cell, size, plate_bottom):
    """The rsil lies along x between the collector bus and the supply bank, its right head on the
    first unit's collector strap and its left head taken up to the dc-block's top plate."""
    width, length = size["damping"]
    length = um(length)
    x, y = column_x(1) - 0.2, 9.0
    place(cell, "rsil", x, y, rotation=90, w=width, l=f"{length:g}u")
    box(cell, "Metal1", x + 0.07, 5.0, column_x(1) + 0.5, y + 0.98)
    left = x - length
    box(cell, "Metal1", left - 1.6, y - 0.2, left - 0.07, y + 1.2)
    via_stack(cell, "Metal1", "TopMetal1", left - 0.85, y + 0.5)
    box(cell, "TopMetal1", min(50.0, left - 1.9), y - 0.55, max(56.0, left + 0.2), y + 1.55)
    box(cell, "TopMetal1", 50.0, y - 0.55, 56.0, plate_bottom + 1.0)


def draw_tank(cell, size, middle, plate_bottom):
    """The tank capacitor over the units right of the replicas, its top plate strapped on TopMetal1 to a
    stack in the middle of the collector bus and its bottom plate joined to the ground sheet of the supply
    row."""
    side = um(size["tank_cap"])
    # the top plate must keep the 1.64 um TopMetal1 space to the supply plates above and the base bus below
    x, y = column_x(replicas[1]) + 1.7, plate_bottom - 2.0 - side
    assert y - 0.06 > -3.15 + 1.64, "tank capacitor reaches the base bus"
    draw_cap(cell, x, y, size["tank_cap"])
    via_stack(cell, "Metal4", "TopMetal1", middle, 5.3, 6, 2)
    box(cell, "TopMetal1", middle - 2.73, 3.8, x + 1.0, 6.8)
    box(cell, "Metal5", x - 0.6, y + side, x + side + 0.6, plate_bottom)


def draw_replica(cell, name, size, levels):
    """Base feeds, collector and emitter strings of the two replica units, and the replica switch,
    left of the unit row."""
    rail_bottom = levels["rail"][0]
    x_a, x_b = column_x(replicas[0]), column_x(replicas[1])

    # collectors straight to rep_c
    box(cell, "Metal5", 46.0, 2.6, x_b + 0.4, 3.4)
    port(cell, "Metal5", "rep_c", 46.5, 3.0)

    # base feeds: a dummy, the stage's own, 20 in series for the replica, a dummy
    width, length = size["base_feed"]
    length = um(length)
    y = -6.43 - length
    top = (y + length + 0.13, y + length + 0.43)
    bottom = (y - 0.43, y - 0.13)
    feed_x = [feeds + feed_pitch * k for k in range(23)]
    for x in feed_x:
        place(cell, "rppd", x, y, w=width, l=f"{length:g}u")
    for x in (feed_x[0], feed_x[-1]):
        box(cell, "Metal1", x + 0.02, rail_bottom + 0.5, x + 0.48, top[1])
    for k in range(1, 21):
        y1, y2 = bottom if k % 2 else top
        box(cell, "Metal1", feed_x[k] + 0.02, y1, feed_x[k + 1] + 0.48, y2)
    box(cell, "Metal1", feed_x[1] + 0.02, top[0], feed_x[1] + 0.48, top[1] + 0.9)
    via_stack(cell, "Metal1", "Metal4", feed_x[1] + 0.25, top[1] + 0.55)
    box(cell, "Metal4", feed_x[1], top[1] + 0.2, feed_x[1] + 0.5, -4.2)
    via_stack(cell, "Metal4", "TopMetal1", feed_x[1] + 0.25, -4.2)
    port(cell, "Metal1", "bias", feed_x[1] + 0.95, sum(bottom) / 2)
    x = feed_x[21]
    box(cell, "Metal1", x + 0.02, bottom[0] - 1.0, x + 0.48, bottom[1])
    via_stack(cell, "Metal1", "Metal5", x + 0.25, bottom[0] - 0.55)
    box(cell, "Metal5", x - 0.1, -9.7, x_b - 1.0, -8.9)
    box(cell, "Metal5", x - 0.1, bottom[0] - 0.85, x + 0.6, -8.9)

    # resistor bank: each replica's second ballast string and its compensation resistor, in columns
    # of the unit pitch with the ballast's segments and gap, between two dummy strings
    width, length = size["ballast"]
    half = um(width) / 2 - 0.02
    lengths = [length] * 4 + [size["compensation"][1]]
    top_y = rail_bottom - 1.9
    strings = []
    for k, x in enumerate(bank):
        heads = draw_string(cell, x, top_y, width, lengths)
        strings.append(heads)
        if k in (0, len(bank) - 1):
            tie_dummy(cell, x, heads, half, k == 0, rail_bottom + 0.1)
        else:
            head = heads[0]
            box(cell, "Metal1", x - 0.6, head[0], x + 0.6, head[1] + 0.875)
            via_stack(cell, "Metal1", "Metal5", x, head[1] + 0.77, 3, 1)
    stack_y = top_y + 0.77
    low = strings[1][-1][0] + 0.43        # bottom of the compensation resistors

    # each replica's first string ends at the foot of its column, whence Metal5 runs to the bank;
    # replica b's route lies above replica a's, so that they cross nowhere
    mid = levels["replica_mid"]
    upper = mid + 2.0
    box(cell, "Metal5", bank[2] - 0.35, mid - 0.4, x_a, mid + 0.4)
    box(cell, "Metal5", bank[2] - 0.35, stack_y - 0.1, bank[2] + 0.35, mid + 0.4)
    box(cell, "Metal5", x_b - 0.35, mid - 0.1, x_b + 0.35, upper + 0.4)
    box(cell, "Metal5", bank[1] - 0.35, upper - 0.4, x_b + 0.35, upper + 0.4)
    box(cell, "Metal5", bank[1] - 0.35, stack_y - 0.1, bank[1] + 0.35, upper + 0.4)

    # both compensation resistors join at rep_emit (stage 1, then the le copy) or rep_sw (stage 2)
    if name == "lna_stage1":
        box(cell, "Metal1", bank[1] - half, low - 1.47, bank[2] + half, low - 0.13)
        le_width, le_length = size["replica_le"]
        le_y = low - segment_gap - um(le_length)
        place(cell, "rppd", bank[1] - 2.0, le_y, w=le_width, l=le_length)
        bar = (le_y - 1.1, le_y - 0.13)
        box(cell, "Metal1", bank[1] - 1.98, bar[0], 40.57, bar[1])
    else:
        box(cell, "Metal1", bank[1] - half, low - 1.4, bank[2] + half, low - 0.13)
        bar = (low - 1.4, low - 0.8)
        box(cell, "Metal1", bank[2], bar[0], 40.57, bar[1])

    # replica switch, fingers strapped in Metal1: sources up to the rail, drains down to the bank
    width, length, fingers = size["switch"]
    x, y = 40.0, rail_bottom - 11.2
    place(cell, "nmos", x, y, w=width, l=length, ng=fingers)
    for j in range(fingers + 1):
        strip = x + 0.07 + 0.51 * j
        if j % 2:
            box(cell, "Metal1", strip, y - 0.9, strip + 0.16, y)
        else:
            box(cell, "Metal1", strip, y + 10.0, strip + 0.16, y + 11.4)
    span = x + 0.51 * fingers + 0.23
    box(cell, "Metal1", x + 0.07, y + 10.9, span, y + 11.4)
    box(cell, "Metal1", x + 0.07, y - 0.9, span, y - 0.4)
    box(cell, "Metal1", x + 0.07, bar[0], x + 0.57, y - 0.4)
    box(cell, "GatPoly", x - 0.9, y + 10.18, x + 0.51 * (fingers - 1) + 0.47, y + 10.48)
    box(cell, "GatPoly", x - 0.9, y + 10.18, x - 0.4, y + 10.68)
    cell.shapes(layout.layer(layers["Cont"], 0)).insert(pya.DBox(x - 0.73, y + 10.35, x - 0.57, y + 10.51))
    box(cell, "Metal1", x - 2.5, y + 9.5, x - 0.5, y + 10.58)
    port(cell, "Metal1", "rep_en", x - 1.5, y + 10.0)


def draw_stopper(cell, size, x):
    """A short, wide rppd along the base bus, its lower head on the bus's centre line and strapped into
    it by a row of stacks. Returns the x span of the heads and the bottom of the upper head."""
    width, length = size["stopper"]
    y = -3.77
    place(cell, "rppd", x, y, w=width, l=length)
    left, right = x + 0.02, x + um(width) - 0.02
    stack = 31.0
    while stack + 0.5 < right:
        via_stack(cell, "Metal1", "TopMetal1", stack, -4.2)
        stack += 4.0
    return left, right, y + um(length) + 0.13


def draw_input_stage1(cell, name, size, plate_bottom):
    # the plate fills the space left of the stopper, between the ground sheet and the supply strap
    width, length = size["input_cap"]
    left = 21.0 - um(width)
    place(cell, "cmim", left, -13.0, w=width, l=length)
    port(cell, "TopMetal1", "rf_in", left + um(width) / 2, 0)
    port(cell, "Metal5", "gate", 1.7, 0)

    # pin shunt beside cin's upper corner, its bottom plate joined to the ground sheet of the supply row
    side = um(size["pin_cap"])
    x, y = 23.2, plate_bottom - 2.0 - side
    draw_cap(cell, x, y, size["pin_cap"])
    box(cell, "TopMetal1", 20.0, y + 0.3, x + 1.0, y + side - 0.3)
    box(cell, "Metal5", x - 0.6, y + side, x + side + 0.6, plate_bottom)

    # base stopper between the base port and the base bus (base_q)
    left, right, head = draw_stopper(cell, size, 22.5)
    box(cell, "Metal1", left, head, right, head + 1.27)
    port(cell, "Metal1", "base", (left + right) / 2, head + 0.6)

    # base-emitter shunt, its bottom plate merged into the emit sheet
    # the base bus is base_q, so the top plate's TopMetal1 stops short of it and Metal5 crosses it between
    # the stopper stacks at 51 and 55 um to the base strap
    side = um(size["base_emitter_cap"])
    sheet = bypass_sheet(name)
    x, y = cap_slots[1] - 2.0 - side, sheet[3] - 0.6 - side
    draw_cap(cell, x, y, size["base_emitter_cap"])
    box(cell, "Metal5", x + side, y, sheet[0] + 1.0, y + side)
    bridge = 53.0
    via_stack(cell, "Metal5", "TopMetal1", bridge, -8.2)
    box(cell, "TopMetal1", bridge - 1.0, y + side - 1.0, x + 2.5, -7.2)
    box(cell, "Metal5", bridge - 0.8, -8.2, bridge + 0.8, -2.5)
    via_stack(cell, "Metal1", "Metal5", bridge, -2.5)


def draw_input_stage2(cell, size):
    # series arm, its bottom plate base_rf
    side = um(size["input_cap"])
    x, y = -2.4, -13.6
    draw_cap(cell, x, y, size["input_cap"])
    port(cell, "TopMetal1", "in", x + side / 2, y + side / 2)

    # shunt arm, its bottom plate merged into the ground plate of the supply row
    draw_cap(cell, 28.5, 15.5 - 0.6 - um(size["shunt_cap"]), size["shunt_cap"])

    # base stopper, its upper head taken to both arms
    left, right, head = draw_stopper(cell, size, 29.0)
    box(cell, "Metal1", 29.5, head, 31.5, 0.9)
    via_stack(cell, "Metal1", "TopMetal1", 30.5, 0.4)
    box(cell, "Metal5", 25.0, -0.33, 31.23, 1.13)
    box(cell, "TopMetal1", 29.45, -0.65, 31.55, 7.5)


def draw_output_stage2(cell, size, plate_bottom):
    side = um(size["output_cap"])
    x, y = 247.0, 5.6 - side
    draw_cap(cell, x, y, size["output_cap"])
    via_stack(cell, "Metal4", "TopMetal1", column_x(columns - 1), 5.3, 3, 3)
    box(cell, "TopMetal1", column_x(columns - 1) - 1.5, 3.83, x + side / 2, 6.77)
    port(cell, "Metal5", "out", x - 0.3, y + side / 2)

    # shunt arm at rf_out, beyond lo, its bottom plate joined to the ground sheet of the supply row
    x += side + 4.5
    side = um(size["output_shunt_cap"])
    y = plate_bottom - 2.0 - side
    draw_cap(cell, x, y, size["output_shunt_cap"])
    box(cell, "Metal5", x - 0.6, y + side, x + side + 0.6, plate_bottom)
    port(cell, "TopMetal1", "rf_out", x + side / 2, y + side / 2)


# floorplan of the bias block: start-up, mirror row and decoupling above the channel, the rest below it
channel_y = 72.0
channel_nets = ["gnd", "base", "col2", "casc_col", "ngate", "pcasc", "pgate", "ref1_top", "ref2_top",
                "ref1_col", "ref2_col", "bias1", "bias2", "vbias", "kick", "start_top"]
lower_y = 8.0
group_gap = 5.0
mirror_pitch = 7.0
ballast_per_column = 6
feed_per_row = 27


def gate_contact(cell, x, y, length, width, top=False):
    """Poly head with one row of contacts past the end of the channel. Its metal keeps 0.18 um from the
    source and drain strips, so they can run past it."""
    start = x + 0.34
    count = max(1, int((length - 0.4) / 0.34) + 1)
    span = (count - 1) * 0.34 + 0.16
    first = start + (length - span) / 2
    if top:
        poly = (y + width + 0.18, y + width + 0.72)
        cut = y + width + 0.39
    else:
        poly = (y - 0.72, y - 0.18)
        cut = y - 0.55
    box(cell, "GatPoly", start, poly[0], start + length, poly[1])
    for index in range(count):
        cx = first + index * 0.34
        box(cell, "Cont", cx, cut, cx + 0.16, cut + 0.16)
    box(cell, "Metal1", first - 0.05, cut - 0.05, first + span + 0.05, cut + 0.21)
    return start + length / 2, cut + 0.08


class Channel:
    """Horizontal Metal4 tracks between the bands, one a net, each fed by straight Metal3 runs."""

    def __init__(self, cell, base, nets):
        self.cell = cell
        self.y = {net: base + 1.4 * index for index, net in enumerate(nets)}
        self.extent = {}
        self.runs = []

    def tap(self, net, x, y, bottom="Metal1"):
        if bottom != "Metal3":
            via_stack(self.cell, bottom, "Metal3", x, y, 1, 1, pad=0.4)
        track = self.y[net]
        low, high = min(y, track), max(y, track)
        box(self.cell, "Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)

        # a run closer to another than the Metal3 spacing allows is merged with it on the same net,
        # and refused on another net
        merged = False
        for other_x, other_low, other_high, other_net in self.runs:
            if abs(other_x - x) < 0.62 and other_low < high + 0.5 and low < other_high + 0.5:
                if other_net != net:
                    raise ValueError("runs of %s and %s meet near x = %.2f" % (net, other_net, x))
                box(self.cell, "Metal3", min(x, other_x), max(low, other_low) - 0.2,
                    max(x, other_x), min(high, other_high) + 0.2)
                merged = True
        if not merged:
            via_stack(self.cell, "Metal3", "Metal4", x, track, 1, 1, pad=0.4)
        self.runs.append((x, low, high, net))
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def finish(self):
        for net, (low, high) in self.extent.items():
            box(self.cell, "Metal4", low - 0.3, self.y[net] - 0.3, high + 0.3, self.y[net] + 0.3)


def mos_tapped(cell, channel, device, size, x, y, drain, gate, source):
    """Source strip on the left, drain strip on the right and gate contact below, each to the channel."""
    width, length = size
    place(cell, device, x, y, w=width, l=length, ng=1)
    length, width = um(length), um(width)
    channel.tap(source, x + 0.15, y + width - 0.3)
    channel.tap(drain, x + length + 0.53, y + width - 0.3)
    channel.tap(gate, *gate_contact(cell, x, y, length, width))


def npn_pin(cell, x, y, side):
    """Via on the collector (side 1) or base (side -1) pin, its Metal2 away from the emitter pin."""
    via_stack(cell, "Metal1", "Metal2", x, y + side * 1.14, 1, 1)
    box(cell, "Metal2", x - 0.145, y + side * 1.035, x + 0.145, y + side * 1.9)
    return x, y + side * 1.75


def npn_tapped(cell, channel, x, y, collector, base, emitter, nx=1):
    place(cell, "npn13G2", x, y, Nx=nx)
    channel.tap(collector, *npn_pin(cell, x + 0.7, y, 1), bottom="Metal2")
    channel.tap(base, *npn_pin(cell, x - 0.7, y, -1), bottom="Metal2")
    channel.tap(emitter, x, y, bottom="Metal2")


def capacitor(cell, channel, x, y, side, net):
    """Bottom plate to gnd on Metal5 and top plate to its net on TopMetal1, straight to the channel from
    the nearer edge."""
    draw_cap(cell, x, y, side)
    side = um(side)
    direction = 1 if channel.y[net] > y else -1
    edge = y + side - 1.0 if direction > 0 else y + 1.0
    box(cell, "Metal5", x + 1, edge, x + 3, channel.y["gnd"])
    via_stack(cell, "Metal4", "Metal5", x + 2, channel.y["gnd"], 1, 1, pad=0.4)
    channel.reach("gnd", x + 2)
    column = x + side - 3.0
    box(cell, "TopMetal1", column - 1, edge, column + 1, channel.y[net] + direction)
    via_stack(cell, "Metal4", "TopMetal1", column, channel.y[net], 1, 1, pad=0.4)
    channel.reach(net, column)


def substrate_tie(cell, channel, x, y, width, taps):
    place(cell, "ptap1", x, y, w=f"{width:g}u", l="1u")
    for tap in taps:
        channel.tap("gnd", tap, y + 0.5)


def draw_core(cell, size, channel, x, y):
    """PTAT core: a common-centroid array of small and large units in a ring of dummies, (x, y) being
    the centre of the lower left dummy."""
    pitch_x, pitch_y = 6.7, 7.5
    last = size["core_array"]
    count = last + 2
    right = x + (count - 1) * pitch_x + 3.35
    top = y + (count - 1) * pitch_y + 3.78
    base_trunk, emit_trunk = x - 4.35, x - 5.85
    col2_trunk, gnd_trunk = right + 1.0, right + 2.5
    trunk_top = top + 3.0

    for row in range(count):
        cy = y + row * pitch_y
        active_row = 1 <= row <= last
        for column in range(count):
            cx = x + column * pitch_x
            place(cell, "npn13G2", cx, cy, Nx=1)
            via_stack(cell, "Metal2", "Metal3", cx, cy, 1, 1)
            box(cell, "Metal3", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
            if not (active_row and 1 <= column <= last):
                # dummy: collector, base and emitter joined, to gnd through the emitter pin
                box(cell, "Metal1", cx + 0.6, cy - 1.26, cx + 0.9, cy + 1.25)
                box(cell, "Metal1", cx + 0.3, cy - 0.2, cx + 0.7, cy + 0.2)
                box(cell, "Metal3", cx - 0.2, cy - 2.8, cx + 0.2, cy + 0.2)
            elif (column - 1, row - 1) in size["small_places"]:
                # collector joined to base beside the emitter
                box(cell, "Metal1", cx + 0.6, cy - 1.26, cx + 0.9, cy + 1.25)
                via_stack(cell, "Metal1", "Metal2", cx - 0.5, cy - 1.14, 1, 1)
                box(cell, "Metal3", cx - 0.2, cy - 2.8, cx + 0.2, cy + 0.2)
            else:
                via_stack(cell, "Metal1", "Metal2", cx - 0.5, cy - 1.14, 1, 1)
                via_stack(cell, "Metal1", "Metal2", cx - 0.5, cy + 1.14, 1, 1)
                box(cell, "Metal3", cx - 0.2, cy - 0.2, cx + 0.2, cy + 2.8)

        # row lines
        box(cell, "Metal3", x - 0.2, cy - 2.8, gnd_trunk + 0.2, cy - 2.4)
        if active_row:
            box(cell, "Metal2", base_trunk - 0.3, cy - 1.5, x + last * pitch_x + 0.3, cy - 1.04)
            box(cell, "Metal2", x + pitch_x - 1.0, cy + 1.04, col2_trunk + 0.3, cy + 1.5)
            box(cell, "Metal3", emit_trunk - 0.2, cy + 2.4, x + last * pitch_x + 0.2, cy + 2.8)

    # trunks
    box(cell, "Metal2", base_trunk - 0.3, y + pitch_y - 1.5, base_trunk + 0.3, trunk_top)
    box(cell, "Metal3", emit_trunk - 0.2, y + pitch_y + 2.4, emit_trunk + 0.2, y + last * pitch_y + 2.8)
    box(cell, "Metal2", col2_trunk - 0.3, y + pitch_y + 1.04, col2_trunk + 0.3, trunk_top)
    box(cell, "Metal3", gnd_trunk - 0.2, y - 6.0, gnd_trunk + 0.2, trunk_top)
    channel.tap("base", base_trunk, trunk_top, "Metal2")
    channel.tap("col2", col2_trunk, trunk_top, "Metal2")
    channel.tap("gnd", gnd_trunk, trunk_top, "Metal3")

    # substrate ring, top and bottom
    for tie_y in (y - 3.33 - 2.0, top + 0.8):
        place(cell, "ptap1", x - 3.35, tie_y, w=f"{gnd_trunk + 0.5 - (x - 3.35):g}u", l="1u")
        via_stack(cell, "Metal1", "Metal3", gnd_trunk, tie_y + 0.5, 1, 1, pad=0.4)

    # ptat resistors, emit2 to ptat_mid to gnd, beside the emitter trunk
    width, length = size["ptat"]
    bottom = y + pitch_y - 1.0
    first, second = emit_trunk - 4.0, emit_trunk - 7.0
    place(cell, "rppd", first, bottom, w=width, l=length)
    place(cell, "rppd", second, bottom, w=width, l=length)
    head = bottom + um(length) + 0.28
    box(cell, "Metal1", first + 0.02, head - 0.15, emit_trunk + 0.2, head + 0.15)
    via_stack(cell, "Metal1", "Metal3", emit_trunk, head, 1, 1, pad=0.4)
    box(cell, "Metal3", emit_trunk - 0.2, head, emit_trunk + 0.2, y + pitch_y + 2.8)
    box(cell, "Metal1", second + 0.02, bottom - 0.43, first + 1.98, bottom - 0.13)
    channel.tap("gnd", second + 1.0, head)
    return right + 3.0


def draw_cascodes(cell, size, channel, x, y):
    """The nMOS cascodes and the cascode-gate branch, whose pMOS diode sits in the mirror row."""
    mos_tapped(cell, channel, "nmosHV", size["ndiode"], x, y, "ngate", "ngate", "base")
    mos_tapped(cell, channel, "nmosHV", size["ncasc"], x + 4.0, y, "pgate", "ngate", "col2")
    mos_tapped(cell, channel, "nmosHV", size["casc_n"], x + 8.0, y, "pcasc", "ngate", "casc_col")
    npn_tapped(cell, channel, x + 16.0, y + 2.0, "casc_col", "base", "gnd")
    substrate_tie(cell, channel, x - 1.0, y - 5.0, 24.0, [x + 21.5])
    return x + 23.0


def ballast_string(cell, width, lengths, x, top, parallel=1):
    """Columns of segments head to head, the first column under x going down and the next ones to its
    right in turn. The last segment gets parallel - 1 copies beside it, in the next columns with both
    heads joined. Returns the free end of the last copy, whether it is a lower head, and the lowest
    point of the string."""
    row_pitch = um(lengths[0]) + segment_gap
    half = um(width) / 2 - 0.02
    columns = [lengths[k:k + ballast_per_column] for k in range(0, len(lengths), ballast_per_column)]
    strings = []
    for index, column in enumerate(columns):
        cx = x + index * (um(width) + 1.0)
        # odd columns run upward, so a short last one sits at the bottom
        y_top = top - (ballast_per_column - len(column)) * row_pitch if index % 2 else top
        strings.append((cx, draw_string(cell, cx, y_top, width, column)))
    for index, ((cx, heads), (next_x, _)) in enumerate(zip(strings, strings[1:])):
        head = heads[-1] if index % 2 == 0 else heads[0]
        box(cell, "Metal1", cx - half, head[0], next_x + half, head[0] + 0.3)
    cx, heads = strings[-1]
    at_bottom = len(strings) % 2 == 1
    upper, lower = heads[-2:] if at_bottom else heads[:2]
    for copy in range(1, parallel):
        copy_x = cx + copy * (um(width) + 1.0)
        draw_string(cell, copy_x, upper[1], width, lengths[-1:])
        for head in (upper, lower):
            box(cell, "Metal1", copy_x - um(width) - 1.0 - half, head[0], copy_x + half, head[1])
    end = lower if at_bottom else upper
    return cx + (parallel - 1) * (um(width) + 1.0), sum(end) / 2, at_bottom, strings[0][1][-1][0]


def feed_string(cell, size, count, x, y):
    """Upright segments side by side in rows that run back and forth and stack upward, from the first
    lower head at (x, y). A row holds an odd count, so a full row ends on its upper head below the
    next row's start. Returns the free end of the last segment."""
    width, length = size
    length = um(length)
    row_pitch = length + segment_gap
    for index in range(count):
        row, place_in_row = divmod(index, feed_per_row)
        column = place_in_row if row % 2 == 0 else feed_per_row - 1 - place_in_row
        left = x + column * feed_pitch - 0.25
        bottom = y + row * row_pitch + 0.28
        place(cell, "rppd", left, bottom, w=width, l=f"{length:g}u")
        if index == count - 1:
            return left + 0.25, bottom + length + 0.28 if place_in_row % 2 == 0 else bottom - 0.28
        if place_in_row == feed_per_row - 1:
            box(cell, "Metal1", left + 0.02, bottom + length + 0.13, left + 0.48, bottom + row_pitch - 0.13)
            continue
        step = feed_pitch if row % 2 == 0 else -feed_pitch
        head = bottom + length + 0.13 if place_in_row % 2 == 0 else bottom - 0.43
        box(cell, "Metal1", min(left, left + step) + 0.02, head, max(left, left + step) + 0.48, head + 0.3)


def draw_reference(cell, size, channel, x, y, stage):
    """Reference of one stage: its cascode, follower and sink beside a stage unit, that is an npn13G2
    with the stage's ballast segments under the emitter and its base feed of the stage's base resistor
    segments, each at the stage's spacing."""
    top, column, bias = f"ref{stage}_top", f"ref{stage}_col", f"bias{stage}"
    stage_size = sizes[f"lna_stage{stage}"]

    # cascode, follower and sink
    mos_tapped(cell, channel, "nmosHV", size["ref_cascode"], x, y - 4.0, top, "ngate", column)
    mos_tapped(cell, channel, "nmosHV", size["ref_follower"], x + 4.0, y - 4.0, "vbias", top, bias)
    npn_tapped(cell, channel, x + 12.0, y, bias, "base", "gnd", size["ref_sink"])
    substrate_tie(cell, channel, x - 1.0, y - 9.0, 16.5, [x + 7.5])

    # stage unit
    x += 24.0
    place(cell, "npn13G2", x, y, Nx=1)
    channel.tap(column, *npn_pin(cell, x + 0.7, y, 1), bottom="Metal2")

    # ballast, emitter to gnd
    head = y - 7.5
    box(cell, "Metal2", x - 0.2, head - 0.35, x + 0.2, y + 0.2)
    via_stack(cell, "Metal1", "Metal2", x, head - 0.15, 1, 1)
    width, length = stage_size["ballast"]
    places, parallel = size["ref_ballast"][stage]
    end_x, end_y, at_bottom, lowest = ballast_string(cell, width, [length] * places, x, head, parallel)
    half = um(width) / 2
    tie = lowest - 2.2
    left, right = x - half - 1.0, end_x + half + 1.0
    place(cell, "ptap1", left, tie, w=f"{right - left:g}u", l="1u")
    channel.tap("gnd", left + 0.5, tie + 0.5)
    if at_bottom:
        box(cell, "Metal1", end_x - half + 0.02, tie + 0.5, end_x + half - 0.02, end_y + 0.15)
    else:
        # down the free side of the last column
        box(cell, "Metal1", end_x, end_y - 0.15, right - 0.4, end_y + 0.15)
        box(cell, "Metal1", right - 0.7, tie + 0.5, right - 0.4, end_y + 0.15)

    # base feed, the stage's own base resistor segments from the base pin to the bias output
    feed = stage_size["base_feed"]
    feeds = size["ref_feed"][stage]
    feed_x = x + 4.25
    rows = -(-feeds // feed_per_row)
    assert y + rows * (um(feed[1]) + segment_gap) < channel_y - 1.0, "feed string reaches the channel"
    box(cell, "Metal1", x - 0.975, y - 1.26, feed_x + 0.23, y - 1.02)
    end_x, end_y = feed_string(cell, feed, feeds, feed_x, y - 1.11)
    channel.tap(bias, end_x, end_y)
    port(cell, "Metal1", bias, end_x, end_y)
    return max(feed_x + feed_per_row * feed_pitch, right) + 1.0


def draw_startup(cell, size, channel, x, y):
    """Start-up group, apart at the left end: nMOS over one substrate tie, then the pMOS in one n-well
    for each bulk net."""
    position = start = x
    for kind, device, *nets in size["startup"]:
        if kind == "nmos":
            mos_tapped(cell, channel, "nmosHV", device, position, y, *nets)
            position += um(device[1]) + 3.0
    if position > start:
        substrate_tie(cell, channel, start - 1.0, y - 4.0, position - start, [position - 1.5])

    wells = {}
    for kind, device, *nets in size["startup"]:
        if kind == "pmos":
            wells.setdefault(nets[3], []).append((device, nets[:3]))
    for bulk, devices in wells.items():
        well = position + 1.0
        position = well + 1.5
        for device, nets in devices:
            mos_tapped(cell, channel, "pmosHV", device, position, y, *nets)
            position += um(device[1]) + 3.0
        tie_y = y + max(um(device[0]) for device, _ in devices) + 1.5
        place(cell, "ntap1", well + 1.0, tie_y, w=f"{position - well - 1.5:g}u", l="1u")
        channel.tap(bulk, position - 1.0, tie_y + 0.5)
        box(cell, "NWell", well, y - 1.5, position + 0.5, tie_y + 2.0)
        position += 3.0
    return position


def mirror_order(size):
    """Output units in pairs mirrored about the core, the two outputs interleaved. An odd unit of either
    output goes into the middle of the core, so both centroids stay within half a pitch of the centre."""
    outputs = size["outputs"]
    counts = {kind: units // 2 for kind, units in outputs.items()}
    placed = dict.fromkeys(counts, 0)
    pairs = []
    for _ in range(sum(counts.values())):
        kind = min((kind for kind in counts if placed[kind] < counts[kind]),
                   key=lambda kind: (placed[kind] + 0.5) / counts[kind])
        placed[kind] += 1
        pairs.append(kind)
    middle = [kind for kind, units in outputs.items() if units % 2]
    core = size["core_order"]
    half = len(core) // 2
    return ["dummy"] + pairs[::-1] + core[:half] + middle + core[half:] + pairs + ["dummy"]


def draw_mirror(cell, size, channel, x, y):
    """Core mirror and output units in one row of mirror-over-cascode columns, a dummy at each end and
    the cascode-gate diode beyond the right dummy. (x, y) is the lower left of the line bundle."""
    lines = {"ref2_top": y + 0.2, "ref1_top": y + 1.0, "pgate": y + 1.8, "ngate": y + 2.6}
    outputs = {"left": "ngate", "right": "pgate", "out1": "ref1_top", "out2": "ref2_top"}
    mirror_width, mirror_length = map(um, size["mirror"])
    cascode_width, cascode_length = map(um, size["mirror_cascode"])
    cascode_y = y + 4.0
    mirror_y = cascode_y + 9.0
    pcasc_y = cascode_y - 0.47
    gate_y = mirror_y + 8.47
    vbias_y = mirror_y + 9.6
    tie_y = mirror_y + 10.6
    order = mirror_order(size)

    for index, kind in enumerate(order):
        ux = x + index * mirror_pitch
        cx = ux + mirror_length + 0.38
        place(cell, "pmosHV", ux, mirror_y, w=size["mirror"][0], l=size["mirror"][1], ng=1)
        place(cell, "pmosHV", cx, cascode_y, w=size["mirror_cascode"][0], l=size["mirror_cascode"][1], ng=1)
        mirror_gate = gate_contact(cell, ux, mirror_y, mirror_length, mirror_width, top=True)
        cascode_gate = gate_contact(cell, cx, cascode_y, cascode_length, cascode_width)
        drain = cx + cascode_length + 0.53

        # source to vbias, mirror drain to cascode source
        box(cell, "Metal1", ux, mirror_y, ux + 0.3, vbias_y + 0.2)
        via_stack(cell, "Metal1", "Metal2", ux + 0.15, vbias_y, 1, 1)
        box(cell, "Metal1", cx + 0.07, cascode_y + 8.0, cx + 0.23, mirror_y)
        if kind == "dummy":
            # every terminal to vbias in Metal1
            box(cell, "Metal1", ux, mirror_y + 8.9, drain + 0.15, mirror_y + 9.2)
            gate_x = mirror_gate[0]
            box(cell, "Metal1", gate_x - 0.13, mirror_y + 8.34, gate_x + 0.13, mirror_y + 9.2)
            box(cell, "Metal1", cx + 0.07, mirror_y, cx + 0.23, mirror_y + 9.2)
            box(cell, "Metal1", drain - 0.15, cascode_y - 0.6, drain + 0.15, mirror_y + 9.2)
            box(cell, "Metal1", cascode_gate[0], cascode_y - 0.6, drain, cascode_y - 0.34)
            continue
        via_stack(cell, "Metal1", "Metal2", mirror_gate[0], gate_y, 1, 1)
        via_stack(cell, "Metal1", "Metal2", cascode_gate[0], pcasc_y, 1, 1)
        line = lines[outputs[kind]]
        box(cell, "Metal1", drain - 0.15, line - 0.2, drain + 0.15, cascode_y + 0.5)
        via_stack(cell, "Metal1", "Metal2", drain, line, 1, 1)

    # cascode-gate diode, gate and drain on pcasc
    ux = x + len(order) * mirror_pitch
    width, length = size["cascode_diode"]
    place(cell, "pmosHV", ux, cascode_y, w=width, l=length, ng=1)
    length = um(length)
    gate = gate_contact(cell, ux, cascode_y, length, um(width))
    via_stack(cell, "Metal1", "Metal2", gate[0], pcasc_y, 1, 1)
    drain = ux + length + 0.53
    box(cell, "Metal1", drain - 0.15, cascode_y - 0.6, drain + 0.15, cascode_y + 0.5)
    box(cell, "Metal1", gate[0], cascode_y - 0.6, drain, cascode_y - 0.34)
    box(cell, "Metal1", ux, cascode_y, ux + 0.3, vbias_y + 0.2)
    via_stack(cell, "Metal1", "Metal2", ux + 0.15, vbias_y, 1, 1)
    end = ux + length + 0.68

    # lines, n-well and its ties
    for line in lines.values():
        box(cell, "Metal2", x, line - 0.2, end, line + 0.2)
    box(cell, "Metal2", x, pcasc_y - 0.2, end + 0.5, pcasc_y + 0.2)
    box(cell, "Metal2", x, gate_y - 0.2, end, gate_y + 0.2)
    box(cell, "Metal2", x - 0.5, vbias_y - 0.4, end + 0.5, vbias_y + 0.4)
    place(cell, "ntap1", x - 0.5, tie_y, w=f"{end - x + 1.0:g}u", l="1u")
    for index in range(len(order) + 1):
        tx = x + index * mirror_pitch + 2.0
        box(cell, "Metal1", tx - 0.2, vbias_y - 0.2, tx + 0.2, tie_y + 0.5)
        via_stack(cell, "Metal1", "Metal2", tx, vbias_y, 1, 1)
    box(cell, "NWell", x - 1.5, cascode_y - 1.2, end + 1.5, tie_y + 1.8)

    # one implant and one thick-oxide region over the row, because the devices' own leave notches
    box(cell, "pSD", x - 0.18, cascode_y - 0.4, end + 0.18, mirror_y + 8.4)
    box(cell, "ThickGateOx", x - 0.62, cascode_y - 0.62, end + 0.62, mirror_y + 8.62)

    # drops to the channel in the gaps between columns, and pgate's gate line joined to its drain line
    gaps = [x + index * mirror_pitch + mirror_length + 2.53 for index in range(len(order) - 1)]
    drops = [("ref2_top", lines["ref2_top"]), ("ref1_top", lines["ref1_top"]), ("pgate", lines["pgate"]),
             ("ngate", lines["ngate"]), ("pcasc", pcasc_y), ("vbias", vbias_y)]
    for (net, line), gap in zip(drops, gaps):
        via_stack(cell, "Metal2", "Metal3", gap, line, 1, 1)
        box(cell, "Metal3", gap - 0.2, line - 0.2, gap + 0.2, line + 0.2)
        channel.tap(net, gap, line, bottom="Metal3")
    link = gaps[len(drops)]
    box(cell, "Metal3", link - 0.2, lines["pgate"] - 0.2, link + 0.2, gate_y + 0.2)
    via_stack(cell, "Metal2", "Metal3", link, lines["pgate"], 1, 1)
    via_stack(cell, "Metal2", "Metal3", link, gate_y, 1, 1)

    port(cell, "Metal2", "vbias", x + 0.5, vbias_y)
    return end


def draw_bias(name):
    size = sizes[name]
    cell = layout.create_cell(name)
    channel = Channel(cell, channel_y, channel_nets)
    upper = channel_y + 1.4 * len(channel_nets) + 2.0

    # above the channel, the decoupling capacitors flush with the right end of the plate row below
    side, plates = size["ref_cap"]
    right = 2 * plates * (um(side) + group_gap) - group_gap
    x = draw_startup(cell, size, channel, 0.0, upper + 4.5)
    end = draw_mirror(cell, size, channel, x + group_gap, upper)
    decoupling = um(size["decoupling_cap"])
    x = right - 2 * decoupling - group_gap
    assert x > end + group_gap, "decoupling capacitors reach the mirror row"
    for net in ("bias1", "bias2"):
        capacitor(cell, channel, x, upper + 2.0, size["decoupling_cap"], net)
        x += decoupling + group_gap

    # below the channel
    x = draw_core(cell, size, channel, 13.5, lower_y)
    x = draw_cascodes(cell, size, channel, x + group_gap, lower_y + 12.0)
    for stage in (1, 2):
        x = draw_reference(cell, size, channel, x + group_gap, lower_y + 22.0, stage)

    # reference loop capacitors in a row under the rest; their straps rise over it on Metal5 and
    # TopMetal1, which nothing below the channel uses
    x = 0.0
    for net in ("ref1_top", "ref2_top"):
        for _ in range(plates):
            capacitor(cell, channel, x, lower_y - 16.0 - um(side), side, net)
            x += um(side) + group_gap

    channel.finish()
    port(cell, "Metal1", "gnd", 13.5, lower_y - 4.83)
    return cell


def draw_esd(name):
    """The kit's 2 kV pair at an RF pin. Each esd PCell has PAD on Metal2 at its left side, the comb of
    its other junction on Metal2 at its right and its guard ring on Metal1: diodevss_2kv is mirrored on
    the left (comb gnd, ring vcc) and diodevdd_2kv stands on the right (comb vcc, ring gnd), so the PAD
    combs face each other across the gap."""
    cell = layout.create_cell(name)
    gap = 1.0
    place(cell, "esd", 0, 0, rotation=180, mirror=True, model="diodevss_2kv")
    place(cell, "esd", gap, 0, model="diodevdd_2kv")

    # pin: the two PAD pins in one Metal2 strap, 4 um wide and as long as the pins, stacked to a
    # TopMetal1 strap for the RF route
    box(cell, "Metal2", -1.52, 7.76, gap + 1.48, 29.3)
    box(cell, "TopMetal1", -1.52, 7.76, gap + 1.48, 29.3)
    for k in range(6):
        via_stack(cell, "Metal2", "TopMetal1", gap / 2, 10.0 + 3.4 * k, 4, 3)
    port(cell, "TopMetal1", "pin", gap / 2, 18.5)

    # vcc above and gnd below on Metal2 bars: each joins one comb and the other device's ring
    right = gap + 10.94
    box(cell, "Metal2", -10.98, 36.0, right, 39.0)
    box(cell, "Metal2", gap + 7.34, 33.0, right, 36.0)
    via_stack(cell, "Metal1", "Metal2", -4.86, 36.375, 20, 2)
    port(cell, "Metal2", "vcc", right - 2.0, 37.5)
    box(cell, "Metal2", -10.98, -2.0, right, 1.1)
    box(cell, "Metal2", -10.98, 1.0, -7.38, 4.0)
    via_stack(cell, "Metal1", "Metal2", gap + 4.86, 0.675, 20, 2)
    port(cell, "Metal2", "gnd", -9.0, -0.5)
    return cell


# each block drawn into its own GDS
blocks = {"lna_stage1": draw_stage, "lna_stage2": draw_stage, "bias": draw_bias, "rf_esd": draw_esd}

os.makedirs("build/gds", exist_ok=True)
for name, draw in blocks.items():
    cell = draw(name)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(f"build/gds/{name}.gds", options)
