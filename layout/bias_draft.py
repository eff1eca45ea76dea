import os

import pya

# counts and sizes, in the order of cells/bias.sp
SMALL_UNITS = 4
LARGE_UNITS = 32
CORE_ARRAY = 6
SMALL_PLACES = [(1, 1), (4, 1), (1, 4), (4, 4)]
PTAT_RESISTOR = {"w": "2u", "l": "10u"}
NMOS_CASCODE = {"w": "4u", "l": "1u"}
NMOS_CASCODE_GATE = {"w": "1u", "l": "1u"}
MIRROR = {"w": "8u", "l": "4u"}
MIRROR_CASCODE = {"w": "8u", "l": "1u"}
CASCODE_DIODE = {"w": "2u", "l": "4u"}
CORE_ORDER = ["left", "right", "right", "left"]
STARTUP = [
    ("pmos", {"w": "1u", "l": "2u"}, "start_top", "start_top", "vbias", "vbias"),
    ("pmos", {"w": "1u", "l": "20u"}, "kick", "ngate", "start_top", "start_top"),
    ("nmos", {"w": "4u", "l": "1u"}, "kick", "ngate", "base"),
    ("nmos", {"w": "1u", "l": "5u"}, "pcasc", "kick", "base"),
]
OUT1_UNITS = 3
OUT2_UNITS = 3
REF_CASCODE = {"w": "4u", "l": "1u"}
REF_FOLLOWER = {"w": "4u", "l": "1u"}
REF1_BALLAST = {"w": "4u", "l": "2.76u"}
REF2_BALLAST = {"w": "4u", "l": "2.14u"}
REF1_BALLAST_SEGMENTS = 22
REF2_BALLAST_SEGMENTS = 29
REF1_FEED = {"w": "0.5u", "l": "49.1u"}
REF2_FEED = {"w": "0.5u", "l": "40.5u"}
REF1_FEED_SEGMENTS = 16
REF2_FEED_SEGMENTS = 10
DECOUPLING = "45u"
# two plates of 58 um for each 82 um one, because MIM.g allows at most 5625 um2 a device
REF_TOP_CAP = "58u"
REF_TOP_PLATES = 2

# floorplan: start-up, mirror row and decoupling above the channel, the rest below it
BALLAST_PER_COLUMN = 6
FEED_PER_STACK = 17
CHANNEL_Y = 72.0
CHANNEL_NETS = ["gnd", "base", "col2", "casc_col", "ngate", "pcasc", "pgate", "ref1_top", "ref2_top",
                "ref1_col", "ref2_col", "bias1", "bias2", "vbias", "kick", "start_top"]
LOWER_Y = 8.0
GAP = 5.0
MIRROR_PITCH = 7.0

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25)}


# helpers

def um(value):
    return float(value.rstrip("u"))


def place(cell, library, name, params, x, y, frame=None):
    layout = cell.layout()
    device = layout.create_cell(name, library, params)
    trans = pya.DTrans(x, y) if frame is None else frame * pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return device


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width):
    # straight run between two points, squared off half a width past each end
    half = width / 2
    if x1 == x2:
        box(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        box(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)


def via(cell, x, y, bottom, top, columns=1, rows=1, pads=True):
    # pads=False leaves the cuts alone, for a pin or a line that already encloses them
    # cuts on a 0.41 um pitch; pads of 0.4 um or more keep the metal area rules
    low = METALS.index(bottom)
    high = METALS.index(top)
    for level in range(low, high):
        cut = CUTS[level]
        size, pitch, enclosure = (0.42, 0.84, 0.1) if cut == "TopVia1" else (0.19, 0.41, 0.105)
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + column * pitch
                cy = y - height / 2 + row * pitch
                box(cell, cut, cx, cy, cx + size, cy + size)
        if pads:
            for metal in (METALS[level], METALS[level + 1]):
                grow = 0.65 if metal == "TopMetal1" else enclosure
                box(cell, metal, x - width / 2 - grow, y - height / 2 - grow,
                     x + width / 2 + grow, y + height / 2 + grow)


def port(cell, layer, text, x, y):
    layout = cell.layout()
    index = layout.layer(*LABELS[layer])
    cell.shapes(index).insert(pya.DText(text, x, y))


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def gate_contact(cell, x, y, length, width, top=False):
    # poly head with one row of contacts past the end of the channel; its metal keeps 0.18 um from the
    # source and drain strips, so they can run past it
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
    # horizontal Metal4 tracks between the bands, one a net, each fed by straight Metal3 runs
    def __init__(self, cell, base, nets):
        self.cell = cell
        self.y = {net: base + 1.4 * index for index, net in enumerate(nets)}
        self.extent = {}
        self.runs = []

    def tap(self, net, x, y, bottom="Metal1"):
        if bottom != "Metal3":
            via(self.cell, x, y, bottom, "Metal3")
        track = self.y[net]
        low, high = min(y, track), max(y, track)
        wire(self.cell, "Metal3", x, y, x, track, 0.4)

        # a run closer to another than the metal3 spacing allows is merged with it on the same net,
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
            via(self.cell, x, track, "Metal3", "Metal4")
        self.runs.append((x, low, high, net))
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def finish(self):
        for net, (low, high) in self.extent.items():
            wire(self.cell, "Metal4", low, self.y[net], high, self.y[net], 0.6)


def mos_tapped(cell, library, channel, device, params, x, y, drain, gate, source):
    # source strip on the left, drain strip on the right, gate contact below, each tapped to the channel
    place(cell, library, device, dict(params, ng=1), x, y)
    length, width = um(params["l"]), um(params["w"])
    channel.tap(source, x + 0.15, y + width - 0.3)
    channel.tap(drain, x + length + 0.53, y + width - 0.3)
    channel.tap(gate, *gate_contact(cell, x, y, length, width))


def npn_pin(cell, x, y, side):
    # via on the collector (side 1) or base (side -1) pin; the metal2 runs away from the emitter pin
    via(cell, x, y + side * 1.14, "Metal1", "Metal2", pads=False)
    box(cell, "Metal2", x - 0.145, y + side * 1.035, x + 0.145, y + side * 1.9)
    return x, y + side * 1.75


def npn_dummy(cell, x, y):
    # collector, base and emitter joined in metal1, to be tied to gnd through the emitter pin
    box(cell, "Metal1", x + 0.6, y - 1.26, x + 0.9, y + 1.25)
    box(cell, "Metal1", x + 0.3, y - 0.2, x + 0.7, y + 0.2)


def capacitor(cell, library, channel, x, y, size, net):
    # bottom plate to gnd in metal5 and top plate to its net in topmetal1, straight to the channel
    # from the nearer edge
    place(cell, library, "cmim", {"w": size, "l": size}, x, y)
    side = um(size)
    edge = y + side - 1.0 if channel.y[net] > y else y + 1.0
    box(cell, "Metal5", x + 1, edge, x + 3, channel.y["gnd"])
    via(cell, x + 2, channel.y["gnd"], "Metal4", "Metal5")
    channel.reach("gnd", x + 2)
    column = x + side - 3.0
    direction = 1 if channel.y[net] > y else -1
    box(cell, "TopMetal1", column - 1, edge, column + 1, channel.y[net] + direction)
    via(cell, column, channel.y[net], "Metal4", "TopMetal1")
    channel.reach(net, column)


def substrate_tie(cell, library, channel, x, y, width, taps):
    place(cell, library, "ptap1", {"w": "%gu" % width, "l": "1u"}, x, y)
    for tap in taps:
        channel.tap("gnd", tap, y + 0.5)


# groups

def draw_core(cell, library, channel, x, y):
    # ptat core: common-centroid array of small and large units inside a ring of dummies; (x, y) is
    # the centre of the lower left dummy
    pitch_x, pitch_y = 6.7, 7.5
    size = CORE_ARRAY + 2
    last = CORE_ARRAY
    right = x + (size - 1) * pitch_x + 3.35
    top = y + (size - 1) * pitch_y + 3.78
    base_trunk, emit_trunk = x - 4.35, x - 5.85
    col2_trunk, gnd_trunk = right + 1.0, right + 2.5
    trunk_top = top + 3.0
    assert sorted(SMALL_PLACES) == sorted(set(SMALL_PLACES)) and len(SMALL_PLACES) == SMALL_UNITS
    assert CORE_ARRAY * CORE_ARRAY - SMALL_UNITS == LARGE_UNITS

    for row in range(size):
        cy = y + row * pitch_y
        active_row = 1 <= row <= last
        for column in range(size):
            cx = x + column * pitch_x
            place(cell, library, "npn13G2", {"Nx": 1}, cx, cy)
            active = active_row and 1 <= column <= last
            small = (column - 1, row - 1) in SMALL_PLACES
            via(cell, cx, cy, "Metal2", "Metal3", pads=False)
            box(cell, "Metal3", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
            if not active:
                npn_dummy(cell, cx, cy)
                wire(cell, "Metal3", cx, cy, cx, cy - 2.6, 0.4)
            elif small:
                # collector joined to base beside the emitter
                box(cell, "Metal1", cx + 0.6, cy - 1.26, cx + 0.9, cy + 1.25)
                via(cell, cx - 0.5, cy - 1.14, "Metal1", "Metal2", pads=False)
                wire(cell, "Metal3", cx, cy, cx, cy - 2.6, 0.4)
            else:
                via(cell, cx - 0.5, cy - 1.14, "Metal1", "Metal2", pads=False)
                via(cell, cx - 0.5, cy + 1.14, "Metal1", "Metal2", pads=False)
                wire(cell, "Metal3", cx, cy, cx, cy + 2.6, 0.4)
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
        width = gnd_trunk + 0.5 - (x - 3.35)
        place(cell, library, "ptap1", {"w": "%gu" % width, "l": "1u"}, x - 3.35, tie_y)
        via(cell, gnd_trunk, tie_y + 0.5, "Metal1", "Metal3")

    # ptat resistors, emit2 to ptat_mid to gnd, beside the emitter trunk
    length = um(PTAT_RESISTOR["l"])
    bottom = y + pitch_y - 1.0
    first, second = emit_trunk - 4.0, emit_trunk - 7.0
    place(cell, library, "rppd", PTAT_RESISTOR, first, bottom)
    place(cell, library, "rppd", PTAT_RESISTOR, second, bottom)
    head = bottom + length + 0.28
    box(cell, "Metal1", first + 0.02, head - 0.15, emit_trunk + 0.2, head + 0.15)
    via(cell, emit_trunk, head, "Metal1", "Metal3")
    box(cell, "Metal3", emit_trunk - 0.2, head, emit_trunk + 0.2, y + pitch_y + 2.8)
    box(cell, "Metal1", second + 0.02, bottom - 0.43, first + 1.98, bottom - 0.13)
    channel.tap("gnd", second + 1.0, head)
    return right + 3.0


def draw_cascodes(cell, library, channel, x, y):
    # nmos cascodes and the cascode-gate branch (xq_casc, xm_casc_n; xm_casc_p sits in the mirror row)
    mos_tapped(cell, library, channel, "nmosHV", NMOS_CASCODE, x, y, "ngate", "ngate", "base")
    mos_tapped(cell, library, channel, "nmosHV", NMOS_CASCODE, x + 4.0, y, "pgate", "ngate", "col2")
    mos_tapped(cell, library, channel, "nmosHV", NMOS_CASCODE_GATE, x + 8.0, y, "pcasc", "ngate", "casc_col")
    npn_x, npn_y = x + 16.0, y + 2.0
    place(cell, library, "npn13G2", {"Nx": 1}, npn_x, npn_y)
    channel.tap("casc_col", *npn_pin(cell, npn_x + 0.7, npn_y, 1), bottom="Metal2")
    channel.tap("base", *npn_pin(cell, npn_x - 0.7, npn_y, -1), bottom="Metal2")
    channel.tap("gnd", npn_x, npn_y, bottom="Metal2")
    substrate_tie(cell, library, channel, x - 1.0, y - 5.0, 24.0, [x + 21.5])
    return x + 23.0


def ballast_string(cell, library, params, count, per_column, x, top):
    # columns of stacked segments, head to head, the first under x going down and the next ones to
    # its right in turn; returns the free end of the last segment and the lowest point of the string
    width, length = um(params["w"]), um(params["l"])
    pitch = length + 1.6
    column_pitch = width + 1.0
    columns = (count + per_column - 1) // per_column
    origins = []
    for index in range(count):
        column, place_in_column = divmod(index, per_column)
        row = place_in_column if column % 2 == 0 else per_column - 1 - place_in_column
        left = x - width / 2 + column * column_pitch
        origin = top - 0.43 - length - row * pitch
        place(cell, library, "rppd", params, left, origin)
        origins.append((left, origin, row))
    for (left, origin, row), (next_left, next_origin, next_row) in zip(origins, origins[1:]):
        if left == next_left:
            upper, lower = (origin, next_origin) if row < next_row else (next_origin, origin)
            box(cell, "Metal1", left + 0.02, lower + length + 0.13, left + width - 0.02, upper - 0.13)
        else:
            head = origin - 0.43 if row else origin + length + 0.13
            box(cell, "Metal1", left + 0.02, head, next_left + width - 0.02, head + 0.3)
    left, origin, row = origins[-1]
    at_bottom = columns % 2 == 1
    head = origin - 0.28 if at_bottom else origin + length + 0.28
    bottom = top - 0.43 - length - (min(count, per_column) - 1) * pitch - 0.43
    return left + width / 2, head, at_bottom, bottom


def feed_string(cell, library, params, count, per_stack, x, y, turned=False):
    # stacks of segments side by side, there and back, from the first bottom head at (x, y); per_stack
    # is odd, so each full stack ends on its top head under the next stack's start. turned lays the
    # segments along x and stacks them upward; returns the free end of the last segment
    frame = pya.DTrans(pya.DTrans.M45 if turned else pya.DTrans.R0, pya.DVector(x, y))
    length = um(params["l"])
    pitch = 1.5
    stack_pitch = length + 1.6

    def link(x1, y1, x2, y2):
        edge = pya.DBox(x1, y1, x2, y2).transformed(frame)
        box(cell, "Metal1", edge.left, edge.bottom, edge.right, edge.top)

    for index in range(count):
        stack, place_in_stack = divmod(index, per_stack)
        column = place_in_stack if stack % 2 == 0 else per_stack - 1 - place_in_stack
        left = column * pitch - 0.25
        bottom = stack * stack_pitch + 0.28
        place(cell, library, "rppd", params, left, bottom, frame)
        if index == count - 1:
            end = bottom + length + 0.28 if place_in_stack % 2 == 0 else bottom - 0.28
            point = frame * pya.DPoint(left + 0.25, end)
            return point.x, point.y
        if place_in_stack == per_stack - 1:
            link(left + 0.02, bottom + length + 0.13, left + 0.48, bottom + stack_pitch - 0.13)
            continue
        step = pitch if stack % 2 == 0 else -pitch
        head = bottom + length + 0.13 if place_in_stack % 2 == 0 else bottom - 0.43
        link(min(left, left + step) + 0.02, head, max(left, left + step) + 0.48, head + 0.3)


def draw_reference(cell, library, channel, x, y, stage, ballast, segments, feed, feeds):
    # reference of one stage: its cascode, follower and sink beside a stage unit, that is an npn13G2 with
    # its ballast string under the emitter at the stage's spacing, and the base feed turned along x
    top, column, bias = "ref%d_top" % stage, "ref%d_col" % stage, "bias%d" % stage

    # cascode, follower and sink
    mos_tapped(cell, library, channel, "nmosHV", REF_CASCODE, x, y - 4.0, top, "ngate", column)
    mos_tapped(cell, library, channel, "nmosHV", REF_FOLLOWER, x + 4.0, y - 4.0, "vbias", top, bias)
    sink = x + 12.0
    place(cell, library, "npn13G2", {"Nx": 1}, sink, y)
    channel.tap(bias, *npn_pin(cell, sink + 0.7, y, 1), bottom="Metal2")
    channel.tap("base", *npn_pin(cell, sink - 0.7, y, -1), bottom="Metal2")
    channel.tap("gnd", sink, y, bottom="Metal2")
    substrate_tie(cell, library, channel, x - 1.0, y - 9.0, 16.5, [x + 7.5])

    # stage unit
    x += 24.0
    place(cell, library, "npn13G2", {"Nx": 1}, x, y)
    channel.tap(column, *npn_pin(cell, x + 0.7, y, 1), bottom="Metal2")

    # ballast, emitter to gnd
    head = y - 7.5
    wire(cell, "Metal2", x, y, x, head - 0.15, 0.4)
    via(cell, x, head - 0.15, "Metal1", "Metal2", pads=False)
    end_x, end_y, at_bottom, lowest = ballast_string(cell, library, ballast, segments, BALLAST_PER_COLUMN,
                                                     x, head)
    width = um(ballast["w"])
    tie = lowest - 2.2
    left, right = x - width / 2 - 1.0, end_x + width / 2 + 1.0
    place(cell, library, "ptap1", {"w": "%gu" % (right - left), "l": "1u"}, left, tie)
    channel.tap("gnd", left + 0.5, tie + 0.5)
    if at_bottom:
        box(cell, "Metal1", end_x - width / 2 + 0.02, tie + 0.5, end_x + width / 2 - 0.02, end_y + 0.15)
    else:
        # down the free side of the last column
        box(cell, "Metal1", end_x, end_y - 0.15, right - 0.4, end_y + 0.15)
        box(cell, "Metal1", right - 0.7, tie + 0.5, right - 0.4, end_y + 0.15)

    # base feed, from the base pin to the bias output
    feed_x = x + 4.25
    box(cell, "Metal1", x - 0.975, y - 1.26, feed_x + 0.23, y - 1.02)
    end_x, end_y = feed_string(cell, library, feed, feeds, FEED_PER_STACK, feed_x, y - 1.11, turned=True)
    stacks = (feeds + FEED_PER_STACK - 1) // FEED_PER_STACK
    assert y + 1.5 * min(feeds, FEED_PER_STACK) < CHANNEL_Y - 1.0, "feed string reaches the channel"
    channel.tap(bias, end_x, end_y)
    port(cell, "Metal1", bias, end_x, end_y)
    return max(feed_x + stacks * (um(feed["l"]) + 1.6), right) + 1.0


def draw_startup(cell, library, channel, x, y):
    # start-up group, apart at the left end: capacitors, then nmos, npn13G2 and rppd strings over one
    # substrate tie, then the pmos in an nwell for each bulk net. entries: ("cmim", top, side),
    # ("nmos", size, drain, gate, source), ("pmos", size, drain, gate, source, bulk),
    # ("npn", collector, base, emitter) and ("rppd", segment, count, per_row, first, last)
    position = x
    for kind, *spec in STARTUP:
        if kind == "cmim":
            net, side = spec
            capacitor(cell, library, channel, position, y, side, net)
            position += um(side) + 4.0

    start = position
    for kind, *spec in STARTUP:
        if kind == "nmos":
            params, drain, gate, source = spec
            mos_tapped(cell, library, channel, "nmosHV", params, position, y, drain, gate, source)
            position += um(params["l"]) + 3.0
        elif kind == "npn":
            collector, base, emitter = spec
            centre = position + 3.35
            place(cell, library, "npn13G2", {"Nx": 1}, centre, y + 3.33)
            channel.tap(collector, *npn_pin(cell, centre + 0.7, y + 3.33, 1), bottom="Metal2")
            channel.tap(base, *npn_pin(cell, centre - 0.7, y + 3.33, -1), bottom="Metal2")
            channel.tap(emitter, centre, y + 3.33, bottom="Metal2")
            position += 9.0
        elif kind == "rppd":
            params, count, per_row, first, last = spec
            # the first head is tapped a little to its left, clear of the last head's run
            box(cell, "Metal1", position + 0.6, y - 0.15, position + 1.75, y + 0.15)
            channel.tap(first, position + 0.8, y)
            end = feed_string(cell, library, params, count, per_row, position + 1.75, y)
            channel.tap(last, *end)
            position += per_row * 1.5 + 3.0
    if position > start:
        substrate_tie(cell, library, channel, start - 1.0, y - 4.0, position - start, [position - 1.5])

    # pmos, one nwell for each bulk net
    wells = {}
    for kind, *spec in STARTUP:
        if kind == "pmos":
            wells.setdefault(spec[4], []).append(spec[:4])
    for bulk, devices in wells.items():
        well = position + 1.0
        position = well + 1.5
        for params, drain, gate, source in devices:
            mos_tapped(cell, library, channel, "pmosHV", params, position, y, drain, gate, source)
            position += um(params["l"]) + 3.0
        tie_y = y + max(um(params["w"]) for params, _, _, _ in devices) + 1.5
        place(cell, library, "ntap1", {"w": "%gu" % (position - well - 1.5), "l": "1u"}, well + 1.0, tie_y)
        channel.tap(bulk, position - 1.0, tie_y + 0.5)
        box(cell, "NWell", well, y - 1.5, position + 0.5, tie_y + 2.0)
        position += 3.0
    return position


def mirror_order():
    # output units in pairs mirrored about the core, the two outputs interleaved; an odd unit of either
    # output goes into the middle of the core, so both centroids stay within half a pitch of the centre
    counts = {"out1": OUT1_UNITS // 2, "out2": OUT2_UNITS // 2}
    placed = {"out1": 0, "out2": 0}
    pairs = []
    for _ in range(counts["out1"] + counts["out2"]):
        kind = min((kind for kind in counts if placed[kind] < counts[kind]),
                   key=lambda kind: (placed[kind] + 0.5) / counts[kind])
        placed[kind] += 1
        pairs.append(kind)
    middle = [kind for kind, units in (("out1", OUT1_UNITS), ("out2", OUT2_UNITS)) if units % 2]
    half = len(CORE_ORDER) // 2
    centre = CORE_ORDER[:half] + middle + CORE_ORDER[half:]
    return ["dummy"] + pairs[::-1] + centre + pairs + ["dummy"]


def draw_mirror(cell, library, channel, x, y):
    # core mirror and output units in one row of mirror-over-cascode columns, a dummy at each end,
    # and the cascode-gate diode beyond the right dummy; (x, y) is the lower left of the line bundle
    lines = {"ref2_top": y + 0.2, "ref1_top": y + 1.0, "pgate": y + 1.8, "ngate": y + 2.6}
    outputs = {"left": "ngate", "right": "pgate", "out1": "ref1_top", "out2": "ref2_top"}
    cascode_y = y + 4.0
    mirror_y = cascode_y + 9.0
    pcasc_y = cascode_y - 0.47
    gate_y = mirror_y + 8.47
    vbias_y = mirror_y + 9.6
    tie_y = mirror_y + 10.6
    mirror_length = um(MIRROR["l"])
    order = mirror_order()

    for index, kind in enumerate(order):
        ux = x + index * MIRROR_PITCH
        cx = ux + mirror_length + 0.38
        place(cell, library, "pmosHV", dict(MIRROR, ng=1), ux, mirror_y)
        place(cell, library, "pmosHV", dict(MIRROR_CASCODE, ng=1), cx, cascode_y)
        mirror_gate = gate_contact(cell, ux, mirror_y, mirror_length, um(MIRROR["w"]), top=True)
        cascode_gate = gate_contact(cell, cx, cascode_y, um(MIRROR_CASCODE["l"]), um(MIRROR_CASCODE["w"]))
        drain = cx + um(MIRROR_CASCODE["l"]) + 0.53

        # source to vbias, mirror drain to cascode source
        box(cell, "Metal1", ux, mirror_y, ux + 0.3, vbias_y + 0.2)
        via(cell, ux + 0.15, vbias_y, "Metal1", "Metal2", pads=False)
        box(cell, "Metal1", cx + 0.07, cascode_y + 8.0, cx + 0.23, mirror_y)
        if kind == "dummy":
            # every terminal to vbias in metal1
            box(cell, "Metal1", ux, mirror_y + 8.9, drain + 0.15, mirror_y + 9.2)
            gate_x = mirror_gate[0]
            box(cell, "Metal1", gate_x - 0.13, mirror_y + 8.34, gate_x + 0.13, mirror_y + 9.2)
            box(cell, "Metal1", cx + 0.07, mirror_y, cx + 0.23, mirror_y + 9.2)
            box(cell, "Metal1", drain - 0.15, cascode_y - 0.6, drain + 0.15, mirror_y + 9.2)
            box(cell, "Metal1", cascode_gate[0], cascode_y - 0.6, drain, cascode_y - 0.34)
            continue
        via(cell, mirror_gate[0], gate_y, "Metal1", "Metal2", pads=False)
        via(cell, cascode_gate[0], pcasc_y, "Metal1", "Metal2", pads=False)
        line = lines[outputs[kind]]
        box(cell, "Metal1", drain - 0.15, line - 0.2, drain + 0.15, cascode_y + 0.5)
        via(cell, drain, line, "Metal1", "Metal2", pads=False)

    # cascode-gate diode, gate and drain on pcasc
    ux = x + len(order) * MIRROR_PITCH
    length = um(CASCODE_DIODE["l"])
    place(cell, library, "pmosHV", dict(CASCODE_DIODE, ng=1), ux, cascode_y)
    gate = gate_contact(cell, ux, cascode_y, length, um(CASCODE_DIODE["w"]))
    via(cell, gate[0], pcasc_y, "Metal1", "Metal2", pads=False)
    drain = ux + length + 0.53
    box(cell, "Metal1", drain - 0.15, cascode_y - 0.6, drain + 0.15, cascode_y + 0.5)
    box(cell, "Metal1", gate[0], cascode_y - 0.6, drain, cascode_y - 0.34)
    box(cell, "Metal1", ux, cascode_y, ux + 0.3, vbias_y + 0.2)
    via(cell, ux + 0.15, vbias_y, "Metal1", "Metal2", pads=False)
    end = ux + length + 0.68

    # lines
    for net, line in lines.items():
        box(cell, "Metal2", x, line - 0.2, end, line + 0.2)
    box(cell, "Metal2", x, pcasc_y - 0.2, end + 0.5, pcasc_y + 0.2)
    box(cell, "Metal2", x, gate_y - 0.2, end, gate_y + 0.2)
    box(cell, "Metal2", x - 0.5, vbias_y - 0.4, end + 0.5, vbias_y + 0.4)
    place(cell, library, "ntap1", {"w": "%gu" % (end - x + 1.0), "l": "1u"}, x - 0.5, tie_y)
    for index in range(len(order) + 1):
        tx = x + index * MIRROR_PITCH + 2.0
        box(cell, "Metal1", tx - 0.2, vbias_y - 0.2, tx + 0.2, tie_y + 0.5)
        via(cell, tx, vbias_y, "Metal1", "Metal2", pads=False)
    box(cell, "NWell", x - 1.5, cascode_y - 1.2, end + 1.5, tie_y + 1.8)

    # one implant and one thick-oxide region over the row, because the devices' own leave notches
    box(cell, "pSD", x - 0.18, cascode_y - 0.4, end + 0.18, mirror_y + 8.4)
    box(cell, "ThickGateOx", x - 0.62, cascode_y - 0.62, end + 0.62, mirror_y + 8.62)

    # drops to the channel in the gaps between columns, and pgate's gate line joined to its drain line
    gaps = [x + index * MIRROR_PITCH + mirror_length + 2.53 for index in range(len(order) - 1)]
    drops = [("ref2_top", lines["ref2_top"]), ("ref1_top", lines["ref1_top"]), ("pgate", lines["pgate"]),
             ("ngate", lines["ngate"]), ("pcasc", pcasc_y), ("vbias", vbias_y)]
    for (net, line), gap in zip(drops, gaps):
        via(cell, gap, line, "Metal2", "Metal3", pads=False)
        box(cell, "Metal3", gap - 0.2, line - 0.2, gap + 0.2, line + 0.2)
        channel.tap(net, gap, line, bottom="Metal3")
    link = gaps[len(drops)]
    wire(cell, "Metal3", link, lines["pgate"], link, gate_y, 0.4)
    via(cell, link, lines["pgate"], "Metal2", "Metal3", pads=False)
    via(cell, link, gate_y, "Metal2", "Metal3", pads=False)

    port(cell, "Metal2", "vbias", x + 0.5, vbias_y)
    return end


def draw_bias(layout, library):
    cell = layout.create_cell("bias")
    channel = Channel(cell, CHANNEL_Y, CHANNEL_NETS)
    upper = CHANNEL_Y + 1.4 * len(CHANNEL_NETS) + 2.0

    # above the channel, with the decoupling capacitors at the right end
    x = draw_startup(cell, library, channel, 0.0, upper + 4.5)
    x = draw_mirror(cell, library, channel, x + GAP, upper) + GAP
    for net in ("bias1", "bias2"):
        capacitor(cell, library, channel, x, upper + 2.0, DECOUPLING, net)
        x += um(DECOUPLING) + GAP

    # below the channel
    x = draw_core(cell, library, channel, 13.5, LOWER_Y)
    x = draw_cascodes(cell, library, channel, x + GAP, LOWER_Y + 12.0)
    x = draw_reference(cell, library, channel, x + GAP, LOWER_Y + 22.0, 1,
                       REF1_BALLAST, REF1_BALLAST_SEGMENTS, REF1_FEED, REF1_FEED_SEGMENTS)
    x = draw_reference(cell, library, channel, x + GAP, LOWER_Y + 22.0, 2,
                       REF2_BALLAST, REF2_BALLAST_SEGMENTS, REF2_FEED, REF2_FEED_SEGMENTS)

    # reference loop capacitors in a row under the rest; their straps rise over it on Metal5 and
    # TopMetal1, which nothing below the channel uses
    side = um(REF_TOP_CAP)
    x = 0.0
    for net in ("ref1_top", "ref2_top"):
        for _ in range(REF_TOP_PLATES):
            capacitor(cell, library, channel, x, LOWER_Y - 16.0 - side, REF_TOP_CAP, net)
            x += side + GAP

    channel.finish()

    # gnd port on the core's lower substrate tie
    port(cell, "Metal1", "gnd", 13.5, LOWER_Y - 4.83)
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    draw_bias(layout, LIBRARY)
    write(layout, "build/gds/bias.gds")
