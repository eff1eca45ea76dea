import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, draw_cap, draw_string, layout, place, port, via_stack, write  # noqa: E402
from floorplan import feed_pitch, segment_gap, sizes, um  # noqa: E402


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


def npn_tapped(cell, channel, x, y, collector, base, emitter, nx):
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
            place(cell, "npn13G2", cx, cy, Nx=size["unit_nx"])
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
    npn_tapped(cell, channel, x + 16.0, y + 2.0, "casc_col", "base", "gnd", size["unit_nx"])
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
    place(cell, "npn13G2", x, y, Nx=stage_size["unit_nx"])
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


if __name__ == "__main__":
    write(draw_bias("bias"))
