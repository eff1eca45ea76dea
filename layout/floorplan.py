def um(value):
    return float(value.rstrip("u"))


# device sizes as w and l (caps: side) and counts, the same values as the cells' netlists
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
        "unit_nx": 1,
        "ballast_segments": 4,
        "replica_feed_segments": 20,
        "switch": ("100u", "0.13u", 10),
        "input_cap": ("23u", "27u"),
        "pin_cap": "3.74u",
        "base_emitter_cap": "5.16u",
        "bypass_cap": "58u",
        "damping_cap": "58u",
        "tank_cap": "13.4u",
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
        "unit_nx": 1,
        "ballast_segments": 4,
        "replica_feed_segments": 20,
        "switch": ("100u", "0.13u", 10),
        "input_cap": "27.4u",
        "shunt_cap": "8.6u",
        "output_cap": "14.5u",
        "output_shunt_cap": "6.7u",
        "bypass_cap": "58u",
        "damping_cap": "58u",
        "supply_cap": "58u",
    },
    "bias": {
        "unit_nx": 1,
        "small_places": [(1, 1), (4, 1), (1, 4), (4, 4)],
        "core_array": 6,
        "ptat": ("2u", "10u"),
        "ndiode": ("4u", "1u"),
        "ncasc": ("4u", "1u"),
        "casc_n": ("1u", "1u"),
        "mirror": ("8u", "4u"),
        "mirror_cascode": ("8u", "1u"),
        "cascode_diode": ("2u", "4u"),
        "core_order": ["left", "right", "right", "left"],
        "outputs": {"out1": 3, "out2": 3},
        "ref_cascode": ("4u", "1u"),
        "ref_follower": ("4u", "1u"),
        "ref_sink": 3,
        # the stage's own segments: ballast places in series, segments in parallel in the last, base feed
        "ref_ballast": {1: (23, 2), 2: (29, 1)},
        "ref_feed": {1: 80, 2: 100},
        "decoupling_cap": "36.5u",
        # two 58 um plates for each 10 pF, because MIM.g allows at most 5625 um2 a device
        "ref_cap": ("58u", 2),
        # (kind, (w, l), drain, gate, source[, bulk])
        "startup": [
            ("pmos", ("1u", "2u"), "start_top", "start_top", "vbias", "vbias"),
            ("pmos", ("1u", "20u"), "kick", "ngate", "start_top", "start_top"),
            ("nmos", ("4u", "1u"), "kick", "ngate", "base"),
            ("nmos", ("1u", "5u"), "pcasc", "kick", "base"),
        ],
    },
}

# floorplan of a stage
pitch = 7.5                       # unit columns
columns = 24                      # dummy, 10 units, two replica units, 10 units, dummy
replicas = (11, 12)
first_column = 67.5
cap_pitch = 60.6                  # 58 um plates, TopMetal1 apart by more than 1.64 um
cap_slots = [cap_pitch * k for k in range(5)]
spine = (-8.0, -4.0)              # ground spine, Metal1 and Metal5
feeds = 26.0                      # base feeds, left of the unit row
feed_pitch = 1.4                  # base feed segments, also in the bias block's references
bank = [4.0 + pitch * k for k in range(4)]   # replica resistor bank: dummy, replica b, replica a, dummy
segment_gap = 1.6                 # between the bodies of a resistor string


def column_x(i):
    return first_column + pitch * i


# emitter path of a unit column, from the emitter pin to the bypass capacitors below the row
riser_top = 0.3                   # Metal3 riser from the emitter pin down to the bus
riser_width = 0.8
emitter_y = -7.1                  # foot of the riser, on the bus
emitter_bus = (-7.7, -6.5)        # Metal4 over the tops of the ballast strings
ballast_top = -7.5                # top of the first head of every ballast string
drop_width = 1.2                  # Metal4 from the bus down to the tap bar, between the columns
tap_bar = 2.2                     # Metal4 under the drops, with TopMetal1 stacks to the top plates
strap_width = 1.0                 # Metal5 from each ballast foot to the bottom plates
plate_margin = 0.6                # Metal5 sheet over the bottom plates, beyond their edges
unit_columns = [i for i in range(1, columns - 1) if i not in replicas]
drop_columns = range(1, columns - 2)


def string_bodies(y_top, lengths):
    """Bottom and length of every rppd body of a string whose first head tops out at y_top, and the y of
    every head, top of the string first."""
    bodies, heads = [], []
    y = y_top - 0.43
    for length in lengths:
        length = um(length)
        y -= length
        bodies.append((y, length))
        heads.append((y + length + 0.13, y + length + 0.43))
        heads.append((y - 0.43, y - 0.13))
        y -= segment_gap
    return bodies, heads


def stage_levels(name):
    """Heights below the unit row: the ballast feet reach down to the return level, above the ground rail
    that carries the substrate taps, and the tap bar and the bypass capacitors lie below the rail."""
    _, heads = string_bodies(ballast_top, [sizes[name]["ballast"][1]] * sizes[name]["ballast_segments"])
    bottom = heads[-1][0]
    rail = (bottom - 5.3, bottom - 3.8)
    tap = rail[0] - 1.5
    return {"return": (bottom - 3.3, bottom - 1.8), "rail": rail, "replica_mid": bottom - 0.77, "tap": tap,
            "bypass_top": tap - 2.5}


def bypass_sheet(name):
    """The Metal5 sheet over the bottom plates of the bypass capacitors, as x1, y1, x2, y2."""
    side = um(sizes[name]["bypass_cap"])
    top = stage_levels(name)["bypass_top"]
    return (cap_slots[1] - plate_margin, top - side - plate_margin, cap_slots[-1] + side + plate_margin,
            top + plate_margin)


def emit_port(name):
    """The one point where the return leaves the stage: the lower edge of the sheet, under the middle of
    the unit row."""
    return column_x(sum(replicas) / 2), bypass_sheet(name)[1] + 0.3


def return_segments(name):
    """The stage's rf return from the unit emitters to the emit port as segments in series. Each segment
    is a list of straps in parallel, as metal, count, length and width in um."""
    # every strap is taken to carry its whole share over its whole length, which overstates the sheet, as
    # it collects its current along the row. Via stacks, a few um high, are left out, and so are the
    # ballast strings, because the bypass capacitors carry nearly all of the rf current
    levels = stage_levels(name)
    side = um(sizes[name]["bypass_cap"])
    x1, y1, x2, y2 = bypass_sheet(name)
    port = emit_port(name)[0]
    units = len(unit_columns)
    return [
        ("emitter risers", [("Metal3", units, riser_top - emitter_y, riser_width)]),
        ("emitter bus to the drops", [("Metal4", 2 * units, pitch / 2, emitter_bus[1] - emitter_bus[0])]),
        ("bus drops", [("Metal4", len(drop_columns), sum(emitter_bus) / 2 - levels["tap"], drop_width)]),
        ("bypass plates", [("Metal5", len(cap_slots) - 1, side, side)]),
        ("sheet to emit", [("Metal5", 1, port - x1, y2 - y1), ("Metal5", 1, x2 - port, y2 - y1)]),
    ]
