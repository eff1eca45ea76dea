import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, draw_cap, draw_string, layout, place, port, via_stack, write  # noqa: E402
from floorplan import (  # noqa: E402
    ballast_top, bank, bypass_sheet, cap_slots, column_x, columns, drop_columns, drop_width, emit_port, emitter_bus,
    emitter_y, feed_pitch, feeds, pitch, replicas, riser_top, riser_width, segment_gap, sizes, spine, stage_levels,
    strap_width, tap_bar, um, unit_columns)


def draw_ballast(cell, x, y_top, size):
    width, length = size["ballast"]
    return draw_string(cell, x, y_top, width, [length] * size["ballast_segments"])


def tie_dummy(cell, x, heads, half, left, rail_y):
    """Every head of a dummy string onto a side line that runs to a ground rail at rail_y."""
    side = x - 3.5 if left else x + 3.0
    for y1, y2 in heads:
        box(cell, "Metal1", side, y1, x + (half if left else -half), y2)
    box(cell, "Metal1", side, min(heads[-1][0], rail_y), side + 0.5, max(heads[0][1], rail_y))
    return side


def ground_straps(cell, y1, y2, x2):
    y = y1 + 2.0
    while y + 8.0 < y2:
        box(cell, "Metal5", spine[0], y, x2, y + 8.0)
        y += 20.0


def draw_units(cell, name):
    """The unit row: npn13G2, its base strap and its ballast string a column."""
    size = sizes[name]
    half = um(size["ballast"][0]) / 2 - 0.02
    base_y = -4.2

    for i in range(columns):
        x = column_x(i)
        place(cell, "npn13G2", x, 0, Nx=size["unit_nx"])
        heads = draw_ballast(cell, x, ballast_top, size)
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

    # base feeds: a dummy, the stage's own, the replica's in series, a dummy
    width, length = size["base_feed"]
    length = um(length)
    segments = size["replica_feed_segments"]
    assert segments % 2 == 0, "replica feed ends on an upper head"
    y = -6.43 - length
    top = (y + length + 0.13, y + length + 0.43)
    bottom = (y - 0.43, y - 0.13)
    feed_x = [feeds + feed_pitch * k for k in range(segments + 3)]
    for x in feed_x:
        place(cell, "rppd", x, y, w=width, l=f"{length:g}u")
    for x in (feed_x[0], feed_x[-1]):
        box(cell, "Metal1", x + 0.02, rail_bottom + 0.5, x + 0.48, top[1])
    for k in range(1, segments + 1):
        y1, y2 = bottom if k % 2 else top
        box(cell, "Metal1", feed_x[k] + 0.02, y1, feed_x[k + 1] + 0.48, y2)
    box(cell, "Metal1", feed_x[1] + 0.02, top[0], feed_x[1] + 0.48, top[1] + 0.9)
    via_stack(cell, "Metal1", "Metal4", feed_x[1] + 0.25, top[1] + 0.55)
    box(cell, "Metal4", feed_x[1], top[1] + 0.2, feed_x[1] + 0.5, -4.2)
    via_stack(cell, "Metal4", "TopMetal1", feed_x[1] + 0.25, -4.2)
    port(cell, "Metal1", "bias", feed_x[1] + 0.95, sum(bottom) / 2)
    x = feed_x[segments + 1]
    box(cell, "Metal1", x + 0.02, bottom[0] - 1.0, x + 0.48, bottom[1])
    via_stack(cell, "Metal1", "Metal5", x + 0.25, bottom[0] - 0.55)
    box(cell, "Metal5", x - 0.1, -9.7, x_b - 1.0, -8.9)
    box(cell, "Metal5", x - 0.1, bottom[0] - 0.85, x + 0.6, -8.9)

    # resistor bank: each replica's second ballast string and its compensation resistor, in columns
    # of the unit pitch with the ballast's segments and gap, between two dummy strings
    width, length = size["ballast"]
    half = um(width) / 2 - 0.02
    lengths = [length] * size["ballast_segments"] + [size["compensation"][1]]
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
    box(cell, "Cont", x - 0.73, y + 10.35, x - 0.57, y + 10.51)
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


if __name__ == "__main__":
    for name in ("lna_stage1", "lna_stage2"):
        write(draw_stage(name))
