import os

import pya

# device sizes as w and l (caps: side), the same values as the cells' netlists
sizes = {
    "lna_stage1": {
        "ballast": ("4u", "2.76u"),
        "compensation": ("4u", "4.8u"),
        "replica_le": ("10u", "0.64u"),
        "base_feed": ("0.5u", "9.6u"),
        "stopper": ("40u", "0.5u"),
        "damping": ("1u", "11.9u"),
        "supply_feed": ("20u", "0.5u"),
        "supply_feeds": 2,
        "switch": ("100u", "0.13u", 10),
        "input_cap": "19u",
        "bypass_cap": "58u",
        "damping_cap": "58u",
        "supply_cap": "58u",
    },
    "lna_stage2": {
        "ballast": ("4u", "2.14u"),
        "compensation": ("4u", "3.86u"),
        "base_feed": ("0.5u", "3.8u"),
        "stopper": ("13.5u", "0.5u"),
        "damping": ("1u", "30.3u"),
        "supply_feed": ("20u", "0.5u"),
        "supply_feeds": 3,
        "switch": ("100u", "0.13u", 10),
        "input_cap": "27.4u",
        "shunt_cap": "8.6u",
        "output_cap": "14.5u",
        "bypass_cap": "58u",
        "damping_cap": "58u",
        "supply_cap": "58u",
    },
}

layers = {"GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def um(value):
    return float(value.rstrip("u"))


def place(cell, name, x, y, rotation=0, **params):
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def box(cell, layer, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(layers[layer], 0)).insert(shape)


def via_stack(cell, bottom, top, x, y, columns=2, rows=2):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
          vt1_columns=columns, vt1_rows=rows)


def port(cell, layer, name, x, y):
    cell.shapes(layout.layer(layers[layer], 25)).insert(pya.DText(name, x, y))


# floorplan of a stage
pitch = 7.5                       # unit columns
columns = 24                      # dummy, 10 units, two replica units, 10 units, dummy
replicas = (11, 12)
first_column = 67.5
cap_pitch = 60.6                  # 58 um plates, TopMetal1 apart by more than 1.64 um
cap_slots = [cap_pitch * k for k in range(5)]
spine = (-8.0, -4.0)              # ground spine, Metal1 and Metal5
feeds = 26.0                      # base feeds, left of the unit row
bank = [4.0 + pitch * k for k in range(4)]   # replica resistor bank: dummy, replica b, replica a, dummy
segment_gap = 1.6                 # between the bodies of a resistor string


def column_x(i):
    return first_column + pitch * i


def draw_string(cell, x, y_top, width, lengths):
    """rppd segments in series, centred on x, the top of the first head at y_top. Returns the y of
    every head, top of the string first."""
    half = um(width) / 2 - 0.02
    heads = []
    y = y_top - 0.43
    for k, length in enumerate(lengths):
        length = um(length)
        y -= length
        place(cell, "rppd", x - um(width) / 2, y, w=width, l=f"{length:g}u")
        heads.append((y + length + 0.13, y + length + 0.43))
        heads.append((y - 0.43, y - 0.13))
        if k > 0:
            box(cell, "Metal1", x - half, y + length + 0.13, x + half, heads[-3][1])
        y -= segment_gap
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


def draw_units(cell, size):
    """The unit row: npn13G2, its base strap and its ballast string a column."""
    width, length = size["ballast"]
    half = um(width) / 2 - 0.02
    base_y = -4.2
    emitter_y = -7.1
    levels = {}

    for i in range(columns):
        x = column_x(i)
        place(cell, "npn13G2", x, 0, Nx=1)
        heads = draw_ballast(cell, x, -7.5, width, length)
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
        box(cell, "Metal3", x - 0.4, emitter_y, x + 0.4, 0.3)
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

    # the feet of the ballast strings reach down to a return level (emit in stage 1, gnd in stage 2)
    # above the ground rail that carries the substrate taps
    bottom = heads[-1][0]
    levels["return"] = (bottom - 3.3, bottom - 1.8)
    levels["rail"] = (bottom - 5.3, bottom - 3.8)
    levels["replica_mid"] = bottom - 0.77
    return levels


def draw_stage(name):
    size = sizes[name]
    cell = layout.create_cell(name)
    levels = draw_units(cell, size)
    rail_bottom, rail_top = levels["rail"]
    return_bottom, return_top = levels["return"]
    right = column_x(columns - 1) + 3.75
    units = [i for i in range(1, columns - 1) if i not in replicas]
    middle = (column_x(replicas[0]) + column_x(replicas[1])) / 2

    # buses over the unit row
    col_end = column_x(columns - 1) + 0.6 if name == "lna_stage2" else column_x(columns - 2) + 1.0
    box(cell, "Metal4", column_x(1) - 1.0, 4.3, col_end, 6.3)
    # the base bus is on TopMetal1 for its low sheet resistance, since every ohm in series with the
    # base adds to the noise figure and the extraction carries no wire resistance
    bus_left = 24.45 if name == "lna_stage1" else 26.4
    box(cell, "TopMetal1", bus_left, -5.25, column_x(columns - 2) + 0.5, -3.15)
    box(cell, "Metal4", column_x(1) - 3.0, -7.7, column_x(columns - 2) + 3.0, -6.5)
    port(cell, "Metal4", "col", middle, 5.3)

    return_mid = (return_bottom + return_top) / 2

    # emitter bypass row below the units
    # the emitter bus comes down between the columns to a Metal4 bar, whose TopMetal1 stacks reach
    # the top plates
    tap_y = rail_bottom - 1.5
    for i in range(1, columns - 2):
        x = column_x(i) + pitch / 2
        box(cell, "Metal4", x - 0.6, tap_y, x + 0.6, -6.5)
        if i % 2:
            via_stack(cell, "Metal4", "TopMetal1", x, tap_y, 3, 3)
    box(cell, "Metal4", column_x(1) + pitch / 2 - 1.2, tap_y - 1.1, column_x(columns - 3) + pitch / 2 + 1.2,
        tap_y + 1.1)
    bypass_top = tap_y - 2.5
    side = um(size["bypass_cap"])
    for x in cap_slots[1:]:
        draw_cap(cell, x, bypass_top - side, size["bypass_cap"])
    box(cell, "TopMetal1", cap_slots[1], bypass_top - 3.0, cap_slots[-1] + side, tap_y + 1.47)
    box(cell, "Metal5", cap_slots[1] - 0.6, bypass_top - side - 0.6, cap_slots[-1] + side + 0.6,
        bypass_top + 0.6)
    if name == "lna_stage1":
        # the bottom plates are the emit port, and every string's foot reaches them on its own Metal5
        # strap, since a Metal1 rail along the row would add about 20 fF across le
        for i in units:
            x = column_x(i)
            via_stack(cell, "Metal1", "Metal5", x, return_mid)
            box(cell, "Metal5", x - 0.5, bypass_top, x + 0.5, return_mid + 0.3)
        port(cell, "Metal5", "emit", cap_slots[1] - 0.3, bypass_top - side / 2)
    else:
        box(cell, "Metal1", column_x(1) - 3.2, return_bottom, column_x(columns - 2) + 3.2, return_top)
        for i in units:
            x = column_x(i)
            box(cell, "Metal1", x - 0.5, rail_top, x + 0.5, return_bottom)
        ground_straps(cell, bypass_top - side, bypass_top - 10.0, cap_slots[1])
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
        draw_input_stage1(cell, size)
    else:
        draw_input_stage2(cell, size)
        draw_output_stage2(cell, size)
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
    feed_x = [feeds + 1.4 * k for k in range(23)]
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


def draw_input_stage1(cell, size):
    side = um(size["input_cap"])
    draw_cap(cell, 2.0, -10.0, size["input_cap"])
    port(cell, "TopMetal1", "rf_in", 2.0 + side / 2, 0)
    port(cell, "Metal5", "gate", 1.7, 0)

    # base stopper between the base port and the base bus (base_q)
    left, right, head = draw_stopper(cell, size, 22.5)
    box(cell, "Metal1", left, head, right, head + 1.27)
    port(cell, "Metal1", "base", (left + right) / 2, head + 0.6)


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


def draw_output_stage2(cell, size):
    side = um(size["output_cap"])
    x, y = 247.0, 5.6 - side
    draw_cap(cell, x, y, size["output_cap"])
    via_stack(cell, "Metal4", "TopMetal1", column_x(columns - 1), 5.3, 3, 3)
    box(cell, "TopMetal1", column_x(columns - 1) - 1.5, 3.83, x + side / 2, 6.77)
    port(cell, "Metal5", "out", x - 0.3, y + side / 2)


# each block drawn into its own GDS; the bias block will join this table
blocks = {"lna_stage1": draw_stage, "lna_stage2": draw_stage}

os.makedirs("build/gds", exist_ok=True)
for name, draw in blocks.items():
    cell = draw(name)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(f"build/gds/{name}.gds", options)
