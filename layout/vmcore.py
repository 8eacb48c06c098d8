# Vector-modulator core layout from the kit's PCells, written to build/gds/vmcore.gds
import argparse
import json
import math
import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
CUT, CUT_PITCH, ENCLOSURE = 0.19, 0.41, 0.05

# HBT array of one axis: three rows of eight, left of the centre line (um)
HBT_PITCH = 7.2
HBT_COLUMNS = 8
CORE_GAP = 4.0
TRUNK_GAP = 3.5

# Each quad row of an axis has one collector net, so its output bus runs once along
# it. Pair A and pair B each have one half in each quad row, and the halves alternate
# along the row with the other pair's below them, so both pairs centre on the axis.
# The p base devices of all three rows take every other column and the n ones the
# columns between, which mirror them about the base trunks.
# name, centre y, drawn mirrored, I axis devices outer to inner
HBT_ROWS = [
    ("p", 0.0, False, ["ap", "bn", "ap", "bn", "ap", "bn", "ap", "bn"]),
    ("n", -10.4, True, ["bp", "an", "bp", "an", "bp", "an", "bp", "an"]),
    ("d", -21.0, True, ["dp", "dn", "dp", "dn", "dp", "dn", "dp", "dn"]),
]
COLLECTOR = {"ap": "outp", "an": "outn", "bp": "outn", "bn": "outp", "dp": "vcc", "dn": "vcc"}
BASE_OFFSET = {"p": -0.7, "n": 0.7, "d": -0.7}

# heights in a row's own frame: emitter vias, output bus and vcc bus
EMITTER_Y = {"a": -0.7, "b": -2.16, "d": 0.0}
RISER_Y = 2.0
VCC_Y = 4.8

# Tail current wiring, drawn to the kit's DC limits at 105 C: 2 mA/um on Metal2 to
# Metal5 and 0.4 mA a cut on Via1 to Via4. A pair took 5.9 mA at slow_hot (85 C) at
# full code in an op run, so every piece on the tail path is drawn for 6 mA (3 um of
# metal, 15 cuts), the emitter buses and bit nodes for their own share of it.
TAIL_MA = 6.0
VIA_MA = 0.4
STRAP_WIDTH = 3.0
STRAP_GAP = 0.6
TRACK_WIDTH = 3.0
TRACK_PITCH = 3.6

# Each emitter bus keeps one edge and tapers with the devices beyond each point; the
# dump bus grows over its vcc collectors. The a bus is widest before its first device,
# where it is moved up to clear the b bus, and stays further from the outputs inside.
# group: fixed edge, direction of growth
EMITTER_EDGE = {"a": (-0.3, -1), "b": (-1.76, -1), "d": (-0.4, 1)}
FIRST_EDGE = {"a": 0.0}
EMITTER_MIN_WIDTH = 0.8

# Base bus pairs (p, n) in the core's frame, one between the quad rows and one over the
# dump row. The p dump bus faces the lower output bus and has the longer stubs, so the
# quad pair sits 0.35 um low to match the p and n nets' extracted capacitance.
BASE_SETS = [(-3.95, -7.15), (-15.6, -18.8)]
BASE_WIDTH = 0.3
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 2.0

# Output feeds. The Q axis draws its quads with p and n traded, so outp takes the upper
# I row and the lower Q row, and outn is its mirror image. Each net climbs on one
# TopMetal2 line from its lower bus, and its upper bus runs on across the centre line
# to that line. The two upper buses must cross there, so outn's is raised by
# CROSS_RISE, the one piece that the mirror image cannot have.
FEED_X = 4.5
CROSS_RISE = 2.2
FEED_WIDTH = 2.0
FEED_TOP = 8.0

# The output buses run on Metal3, tapered to the kit's DC limit for Metal2 to Metal5
# with the worst-case collector current beyond each point. A TopMetal1 bus of its
# 1.64 um least width put more capacitance on the outputs in the extraction.
COLLECTOR_MA = 0.8
METAL_MA_PER_UM = 2.0
OUTPUT_MIN_WIDTH = 0.3

# DAC current-source units: 4.5 um / 0.5 um each, 86 + 36 + 18 of them per axis,
# both axes in one array
UNIT_PITCH = 1.6
DAC_UNIT_W = 4.5
DAC_COLUMNS = 70
DAC_ROWS = 4
DAC_COUNTS = {"n2": 86, "n1": 36, "n0": 18}
DAC_BUSES = ["i_n2", "q_n2", "i_n1", "q_n1", "i_n0", "q_n0"]
BIT_MA = {net: TAIL_MA * count / sum(DAC_COUNTS.values()) for net, count in DAC_COUNTS.items()}
BIAS_UNIT_W = 6.3
BIAS_ROW = ["vbias"] * 3 + ["ib_lna", "iref", "ib_det"] + ["vbias"] * 6 + ["ib_det", "iref", "ib_lna"] + ["vbias"] * 3
EDGE_DUMMIES = 2
UNIT_ROW_PITCH = 12.4

# Supply currents at slow_hot (85 C) from an op run of the drawn core. An axis whose
# code is 0 dumps its whole tail, 6.01 mA, a little over the 5.9 mA at full code. The
# feed resistor takes 0.84 mA, and the bias row sinks 1.19 mA (iref 0.119 mA, the
# mirrors 0.113 and 0.115 mA, the base-bias sink the rest).
AXIS_MA = 6.01
FEED_MA = 0.84
BIAS_ROW_MA = 1.19
METAL1_MA_PER_UM = 1.0

# switches of one axis, outer to inner: name, total W, fingers, drain (top) net, source (bottom) net, gate net
SWITCHES = [
    ("sa", 200.0, 20, "ea", "sig", "negb"),
    ("sb", 200.0, 20, "eb", "sig", "neg"),
    ("d2", 107.5, 11, "ed", "n2", "mag2b"),
    ("s2", 107.5, 11, "sig", "n2", "mag2"),
    ("d1", 45.0, 5, "ed", "n1", "mag1b"),
    ("s1", 45.0, 5, "sig", "n1", "mag1"),
    ("d0", 22.5, 2, "ed", "n0", "mag0b"),
    ("s0", 22.5, 2, "sig", "n0", "mag0"),
]
SWITCH_GAP = 2.2
STRIP_WIDTH = 0.4
GATE_TRACKS = ["negb", "neg", "mag2b", "mag2", "mag1b", "mag1", "mag0b", "mag0"]
TOP_TRACKS = ["ea", "eb", "ed", "sig"]
BOTTOM_TRACKS = ["sig", "n2", "n1", "n0"]


def rated_width(ma, least=0.6):
    """Metal2 to Metal5 width for a DC current, rounded up to 0.05 um."""
    return max(least, math.ceil(ma / METAL_MA_PER_UM / 0.05 - 1e-9) * 0.05)


def rated_columns(ma, rows):
    """Cut columns of an array of `rows` rows for a DC current."""
    return max(1, math.ceil(ma / VIA_MA / rows - 1e-9))


def rows_in(height):
    """Most cut rows (3 at most, for the plain cut space) that fit a metal this high."""
    return max(1, min(3, int((height - 2 * ENCLOSURE + CUT_PITCH - CUT) / CUT_PITCH + 1e-9)))


class Canvas:
    """Draws in local coordinates through one transformation into the top cell."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or pya.DTrans()

    def at(self, x=0.0, y=0.0, mirror_y=False):
        local = pya.DTrans(pya.DTrans.M0 if mirror_y else pya.DTrans.R0, pya.DVector(x, y))
        return Canvas(self.layout, self.cell, self.trans * local)

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, metal, x, y, text):
        number, _ = LAYERS[metal]
        where = self.trans * pya.DTrans(pya.DVector(x, y))
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(where.disp)))

    def place(self, device, x, y):
        self.cell.insert(pya.DCellInstArray(device.cell_index(), self.trans * pya.DTrans(pya.DVector(x, y))))

    def cuts(self, cut, x, y, columns, rows, enclose_y=ENCLOSURE):
        """Cut array centred on (x, y) with a pad on the metal below and above."""
        width = columns * CUT + (columns - 1) * (CUT_PITCH - CUT)
        height = rows * CUT + (rows - 1) * (CUT_PITCH - CUT)
        for i in range(columns):
            for j in range(rows):
                left = x - width / 2 + i * CUT_PITCH
                bottom = y - height / 2 + j * CUT_PITCH
                self.box(cut, left, bottom, left + CUT, bottom + CUT)
        below = METALS[CUTS.index(cut)]
        above = METALS[CUTS.index(cut) + 1]
        for metal in (below, above):
            self.box(metal, x - width / 2 - ENCLOSURE, y - height / 2 - enclose_y,
                     x + width / 2 + ENCLOSURE, y + height / 2 + enclose_y)

    def stack(self, lower, upper, x, y, columns=2, rows=2):
        """Vias from metal `lower` up to metal `upper` (1 to 5)."""
        for level in range(lower, upper):
            self.cuts(CUTS[level - 1], x, y, columns, rows)


class Devices:
    """One PCell variant a parameter set, made once."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.made[key]

    def boxes(self, device, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = [it.shape().bbox().transformed(it.trans()).to_dtype(self.layout.dbu)
                 for it in device.begin_shapes_rec(index)]
        return sorted(found, key=lambda b: (b.left, b.bottom))


def unit_extent(devices, width, count):
    """Width of a row of single-finger units, from the first to the last active edge."""
    device = devices.get("nmosHV", w="%.4gu" % width, l="0.5u", ng=1)
    return (count - 1) * UNIT_PITCH + max(b.right for b in devices.boxes(device, "Activ"))


def fingers(devices, device):
    """Source/drain strips and gates of an nmosHV, from its drawn Metal1 and GatPoly."""
    strips = devices.boxes(device, "Metal1")
    gates = devices.boxes(device, "GatPoly")
    return strips, gates, strips[0].top


# HBTs

def hbt_columns():
    """Column centres of the I axis, outer to inner, with the trunk gap in the middle."""
    columns = []
    for column in range(HBT_COLUMNS):
        x = CORE_GAP + HBT_PITCH / 2 + HBT_PITCH * (HBT_COLUMNS - 1 - column)
        if column < HBT_COLUMNS // 2:
            x += TRUNK_GAP
        columns.append(-x)
    return columns


def axis_rows(axis):
    """HBT_ROWS for one axis. The Q axis trades the p and n devices of every column,
    which puts outn on its upper quad row and keeps every emitter bus where the I axis
    has it."""
    if axis == "i":
        return HBT_ROWS
    swap = {"p": "n", "n": "p"}
    return [(name, centre, mirrored, [kind[0] + swap[kind[1]] for kind in pattern])
            for name, centre, mirrored, pattern in HBT_ROWS]


def hbt(canvas, devices, x, emitter_y, collector, base_y, base_offset):
    """One npn13G2 at (x, 0) in a row's frame, with Metal2 stubs from its collector to
    the output or vcc bus and from its base to a base bus."""
    canvas.place(devices.get("npn13G2", Nx=1), x, 0.0)

    # collector
    if collector == "vcc":
        # The Via1 pads stay inside the strip, because the emitter pad below is wide
        # metal and needs 0.24 um.
        canvas.cuts("Via1", x, 1.13, 3, 1, enclose_y=0.01)
        canvas.box("Metal2", x - 0.35, 1.04, x + 0.35, VCC_Y)
        canvas.cuts("Via2", x, VCC_Y, 2, 1)
    else:
        # Metal1 up from the strip first, so that no Metal2 pad faces the emitter pad.
        canvas.box("Metal1", x - 0.55, 1.01, x + 0.55, RISER_Y + 0.2)
        canvas.cuts("Via1", x, RISER_Y, 3, 1)
        canvas.cuts("Via2", x, RISER_Y, 3, 1)

    # base strip down to its Metal3 bus
    base_x = x + base_offset
    canvas.cuts("Via1", base_x, -1.14, 1, 1, enclose_y=0.01)
    canvas.box("Metal2", base_x - 0.2, -1.14, base_x + 0.2, base_y)
    canvas.cuts("Via2", base_x, base_y, 1, 1)

    # emitter pad to its Metal4 bus
    canvas.cuts("Via2", x, 0.0, 2, 1)
    canvas.box("Metal3", x - 0.35, min(0.0, emitter_y) - 0.3, x + 0.35, max(0.0, emitter_y) + 0.3)
    canvas.cuts("Via3", x, emitter_y, 2, 1)


def hbt_axis(canvas, devices, axis):
    """The 24 HBTs of one axis, their emitter buses and straps, base buses and base trunks.
    Returns the strap positions and the geometry that the bus record needs."""
    columns = hbt_columns()
    outer = columns[0] - 3.35
    strap_pitch = STRAP_WIDTH + STRAP_GAP
    first = outer - STRAP_GAP - STRAP_WIDTH / 2
    strap_x = {"a": first - 2 * strap_pitch, "b": first - strap_pitch, "d": first}
    device_ma = TAIL_MA / 8
    inner = columns[-1]
    base_nets = {"p": axis + "p", "n": axis + "n"}

    groups_y = {}
    for name, centre, mirrored, pattern in axis_rows(axis):
        local = canvas.at(0.0, centre, mirror_y=mirrored)
        sign = -1.0 if mirrored else 1.0
        base_set = BASE_SETS[0] if name in ("p", "n") else BASE_SETS[1]
        base_y = {side: (y - centre) * sign for side, y in zip("pn", base_set)}
        used = sorted({kind[0] for kind in pattern})
        for x, kind in zip(columns, pattern):
            group, side = kind[0], kind[1]
            hbt(local, devices, x, EMITTER_Y[group], COLLECTOR[kind], base_y[side], BASE_OFFSET[name])

        # emitter buses out to their straps
        for group in used:
            xs = [x for x, kind in zip(columns, pattern) if kind[0] == group]
            edge, grow = EMITTER_EDGE[group]
            start = strap_x[group] - STRAP_WIDTH / 2
            for index, x in enumerate(xs):
                width = rated_width(device_ma * (len(xs) - index), EMITTER_MIN_WIDTH)
                end = x + 0.5 if index == len(xs) - 1 else x
                fixed = FIRST_EDGE.get(group, edge) if index == 0 else edge
                local.box("Metal4", start, fixed, end, fixed + grow * width)
                start = x
            edge = FIRST_EDGE.get(group, edge)
            width = rated_width(device_ma * len(xs), EMITTER_MIN_WIDTH)
            rows = rows_in(width)
            local.cuts("Via4", strap_x[group], edge + grow * width / 2,
                       rated_columns(device_ma * len(xs), rows), rows)
            groups_y.setdefault(group, []).extend([centre + sign * edge, centre + sign * (edge + grow * width)])

    # straps down from the rows; their lower ends are set by the switch tracks
    strap_top = {group: max(ys) for group, ys in groups_y.items()}

    # base buses, fed at the axis centre by one Metal5 trunk a net
    trunk_x = (columns[HBT_COLUMNS // 2 - 1] + columns[HBT_COLUMNS // 2]) / 2
    left, right = columns[0] - 1.2, inner + 1.2
    trunks = {"p": trunk_x - TRUNK_PITCH / 2, "n": trunk_x + TRUNK_PITCH / 2}
    for base_set in BASE_SETS:
        for side, y in zip("pn", base_set):
            canvas.box("Metal3", left, y - BASE_WIDTH / 2, right, y + BASE_WIDTH / 2)
            canvas.stack(3, 5, trunks[side], y, 1, 2)
    record = []
    loads = {}
    for name, centre, mirrored, pattern in axis_rows(axis):
        number = 0 if name in ("p", "n") else 1
        for x, kind in zip(columns, pattern):
            key = (kind[1], number)
            loads.setdefault(key, {})
            loads[key][x] = loads[key].get(x, 0) + 1
    for index, side in enumerate("pn"):
        net = base_nets[side]
        top, bottom = BASE_SETS[0][index], BASE_SETS[1][index]
        x = trunks[side]
        middle = (top + bottom) / 2
        canvas.box("Metal5", x - TRUNK_WIDTH / 2, bottom - 0.35, x + TRUNK_WIDTH / 2, top + 0.35)
        canvas.label("Metal5", x, middle, net)
        total = sum(sum(loads[(side, number)].values()) for number in (0, 1))
        for number, end in enumerate((top, bottom)):
            share = sum(loads[(side, number)].values()) / total
            record.append({"net": net, "part": "trunk", "metal": "Metal5", "length": round(abs(end - middle), 3),
                           "width": TRUNK_WIDTH, "share": share, "pitch": TRUNK_PITCH})
            pitch = abs(BASE_SETS[number][0] - BASE_SETS[number][1])
            record += pieces(net, "bus", "Metal3", BASE_WIDTH, trunk_x, loads[(side, number)], total, pitch)
    return {"strap_x": strap_x, "strap_top": strap_top, "outer": outer, "inner": inner,
            "columns": columns, "record": record}


def pieces(net, part, metal, width, feed_x, loads, total, pitch=None):
    """Record of a straight bus fed at feed_x: one piece between each pair of loads
    going outwards, with the share of the net's load current that it carries.
    loads maps x to the number of devices there; width is a number or a function of
    the piece's index from the outer end."""
    record = []
    for side in (-1, 1):
        points = sorted((x for x in loads if (x - feed_x) * side > 0), key=lambda x: abs(x - feed_x))
        if not points:
            continue
        line = abs(points[-1] - feed_x)
        start = feed_x
        for index, x in enumerate(points):
            beyond = sum(loads[p] for p in points[index:])
            drawn = width(len(points) - 1 - index) if callable(width) else width
            record.append({"net": net, "part": part, "metal": metal, "length": round(abs(x - start), 3),
                           "width": round(drawn, 3), "line": round(line, 3), "share": beyond / total,
                           "pitch": pitch})
            start = x
    return record


def output_buses(root, columns):
    """Each output takes the upper quad row of one axis and the lower of the other, so
    outn is outp mirrored about the centre line. Both climb on TopMetal2 to the output
    coils above the core."""
    rows = {axis: {name: (centre, mirrored, pattern) for name, centre, mirrored, pattern in axis_rows(axis)}
            for axis in "iq"}
    branches = {"outp": [("i", "p", 0.0), ("q", "n", 0.0)], "outn": [("q", "p", CROSS_RISE), ("i", "n", 0.0)]}
    feeds = {"outp": FEED_X, "outn": -FEED_X}
    record = []
    for net, parts in branches.items():
        feed_x = feeds[net]
        stacks = []
        for axis, row, rise in parts:
            centre, mirrored, pattern = rows[axis][row]
            y = centre - RISER_Y if mirrored else centre + RISER_Y
            side = 1 if axis == "q" else -1

            # worst DC current beyond each column, for either sign of the code
            worst = [max(sum(1 for kind in pattern[:index + 1] if kind[0] == group) for group in "ab")
                     for index in range(len(pattern))]
            widths = [max(OUTPUT_MIN_WIDTH, count * COLLECTOR_MA / METAL_MA_PER_UM) for count in worst]
            xs = [-side * x for x in columns]
            ends = xs[1:] + [xs[-1]]
            for x, end, width in zip(xs, ends, widths):
                root.box("Metal3", min(x, end) - 0.55, y - width / 2, max(x, end) + 0.55, y + width / 2)
            loads = dict.fromkeys(xs, 1)
            record += pieces(net, "bus", "Metal3", lambda index: widths[index], feed_x, loads, 2 * len(loads))

            # on from the inner column to the feed, raised first where it crosses
            inner, width = xs[-1], widths[-1]
            if rise:
                root.box("Metal3", inner - width / 2, y, inner + width / 2, y + rise + width / 2)
                record.append({"net": net, "part": "cross", "metal": "Metal3", "length": rise,
                               "width": width, "share": 0.5, "pitch": None})
                y += rise
            root.box("Metal3", min(inner, feed_x) - 1.2, y - width / 2, max(inner, feed_x) + 1.2, y + width / 2)
            feed_stack(root, feed_x, y)
            stacks.append(y)

        # one TopMetal2 line from the lower bus to the pin
        bottom, join = min(stacks), max(stacks)
        root.box("TopMetal2", feed_x - FEED_WIDTH / 2, bottom - 1.0, feed_x + FEED_WIDTH / 2, FEED_TOP)
        root.label("TopMetal2", feed_x, FEED_TOP - 1.0, net)
        line = FEED_TOP - bottom
        record += [feed(net, "lower", "TopMetal2", join - bottom, 0.5, line),
                   feed(net, "lead", "TopMetal2", FEED_TOP - join, 1.0, line)]
    return record


def feed_stack(root, x, y):
    """Via arrays from a Metal3 output bus up to TopMetal2."""
    root.cuts("Via3", x, y, 6, 3)
    root.cuts("Via4", x, y, 6, 3)
    root.box("Metal5", x - 1.25, y - 0.8, x + 1.25, y + 0.8)
    for dx in (-0.84, 0.0, 0.84):
        for dy in (-0.42, 0.42):
            root.box("TopVia1", x + dx - 0.21, y + dy - 0.21, x + dx + 0.21, y + dy + 0.21)
    root.box("TopMetal1", x - 1.47, y - 1.05, x + 1.47, y + 1.05)
    root.box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def feed(net, part, metal, length, share, line):
    """Record of one piece of a straight feed, with the length of the whole run as line."""
    return {"net": net, "part": part, "metal": metal, "length": round(length, 3), "width": FEED_WIDTH,
            "share": share, "line": round(line, 3), "pitch": None}


def vcc_bus(canvas, columns):
    """The dump collectors' bus across both axes, over the dump rows, with the vcc pin on
    the centre line. It keeps its upper edge and grows downwards, away from the base
    buses. Returns its centre and lower edge."""
    name, centre, mirrored, _ = HBT_ROWS[2]
    y = centre - VCC_Y if mirrored else centre + VCC_Y

    # Each half carries up to its axis' whole tail, the I half also the feed resistor's
    # current: 6.85 mA on 3.45 um. The pin takes both tails and the feed for any code,
    # 12.9 mA through 33 cuts a level (13.2 mA).
    width = rated_width(AXIS_MA + FEED_MA)
    top = y + 0.4
    middle = top - width / 2
    canvas.box("Metal3", columns[0] - 0.5, top - width, -columns[0] + 0.5, top)
    rows = rows_in(width)
    canvas.stack(3, 5, 0.0, middle, rated_columns(2 * AXIS_MA + FEED_MA, rows), rows)
    canvas.label("Metal5", 0.0, middle, "vcc")
    return middle, top - width


# MOS devices

def switch(canvas, devices, x, y, width, ng, ma, length=0.45):
    """An nmosHV with its gate bar on Metal1 (tapped at the left), sources on a Metal2 bar
    below and drains on a Metal2 bar above, both drawn for `ma`. Returns the tap points."""
    device = devices.get("nmosHV", w="%.4gu" % width, l="%.4gu" % length, ng=ng)
    canvas.place(device, x, y)
    strips, gates, height = fingers(devices, device)
    strips = [b.moved(pya.DVector(x, y)) for b in strips]
    gates = [b.moved(pya.DVector(x, y)) for b in gates]
    top = y + height

    # gate bar
    canvas.box("GatPoly", gates[0].left, top + 0.1, gates[-1].right, top + 0.54)
    for gate in gates:
        centre = gate.center().x
        canvas.box("Cont", centre - 0.08, top + 0.24, centre + 0.08, top + 0.40)
    canvas.box("Metal1", x - 1.4, top + 0.19, gates[-1].right, top + 0.45)
    gate_tap = (x - 1.0, top + 0.32)
    canvas.cuts("Via1", gate_tap[0], gate_tap[1], 1, 1)

    # Every strip goes up to Metal2, because a strip of the kit's Metal1 carries 0.36 mA
    # and an inner strip takes two fingers' current. Sources down, drains up.
    bar = rated_width(ma / 2)
    for index, strip in enumerate(strips):
        centre = strip.center().x
        canvas.box("Metal1", centre - 0.105, y, centre + 0.105, top)
        if index % 2 == 0:
            canvas.box("Metal2", centre - STRIP_WIDTH / 2, y - 0.45, centre + STRIP_WIDTH / 2, top - 0.1)
        else:
            canvas.box("Metal2", centre - STRIP_WIDTH / 2, y + 0.15, centre + STRIP_WIDTH / 2, top + 0.75)
        via = y + 0.3
        while via + CUT < top - 0.25:
            canvas.box("Via1", centre - 0.095, via, centre + 0.095, via + CUT)
            via += 0.8
    sources = strips[0::2]
    drains = strips[1::2]
    canvas.box("Metal2", sources[0].center().x - STRIP_WIDTH / 2, y - 0.45 - bar,
               sources[-1].center().x + STRIP_WIDTH / 2, y - 0.45)
    canvas.box("Metal2", drains[0].center().x - STRIP_WIDTH / 2, top + 0.75,
               drains[-1].center().x + STRIP_WIDTH / 2, top + 0.75 + bar)
    mid = (sources[0].center().x + sources[-1].center().x) / 2
    drain_mid = (drains[0].center().x + drains[-1].center().x) / 2
    return {
        "gate": gate_tap, "source": (mid, y - 0.45 - bar / 2), "drain": (drain_mid, top + 0.75 + bar / 2),
        "bar": bar, "right": strips[-1].right, "top": top,
    }


def unit_row(canvas, devices, y, nets, width, buses, bias=True, dummies=EDGE_DUMMIES):
    """A row of single-finger units at (0, y), each draining to the M3 bus of its net
    (None is a dummy, tied to gnd). Returns the bar heights and the row's x extent."""
    device = devices.get("nmosHV", w="%.4gu" % width, l="0.5u", ng=1)
    strips, gates, height = fingers(devices, device)
    source, drain = strips
    gate = gates[0]
    row = [None] * dummies + list(nets) + [None] * dummies
    bus_y = {net: y + height + 1.3 + 1.0 * k for k, net in enumerate(buses)}
    for column, net in enumerate(row):
        x = column * UNIT_PITCH
        canvas.place(device, x, y)
        canvas.box("Metal1", x + source.left, y - 0.4, x + source.right, y)
        if net is None:
            canvas.box("GatPoly", x + gate.left, y - 0.7, x + gate.right, y - 0.1)
            canvas.box("Cont", x + gate.center().x - 0.08, y - 0.55, x + gate.center().x + 0.08, y - 0.39)
            canvas.box("Metal1", x + drain.left, y - 0.4, x + drain.right, y)
            continue
        canvas.box("GatPoly", x + gate.left, y + height + 0.1, x + gate.right, y + height + 0.54)
        canvas.box("Cont", x + gate.center().x - 0.08, y + height + 0.24, x + gate.center().x + 0.08, y + height + 0.40)
        centre = x + drain.center().x
        canvas.box("Metal1", centre - 0.105, y, centre + 0.105, y + height)
        via = y + 0.3
        while via + CUT < y + height - 0.25:
            canvas.box("Via1", centre - 0.095, via, centre + 0.095, via + CUT)
            via += 0.8
        canvas.box("Metal2", centre - 0.105, y + 0.15, centre + 0.105, bus_y[net] + 0.3)
        canvas.cuts("Via2", centre, bus_y[net], 1, 1)
    right = unit_extent(devices, width, len(row))
    canvas.box("ThickGateOx", -0.27, y - 0.9, right + 0.27, y + height + 0.8)
    canvas.box("Metal1", -0.5, y - 1.86, right + 0.5, y - 0.34)
    canvas.place(devices.get("ptap1", w="%.4gu" % right, l="0.78u"), 0.0, y - 2.0)
    if bias:
        canvas.box("Metal1", -0.5, y + height + 0.19, right + 0.5, y + height + 0.45)
        for net, bus in bus_y.items():
            canvas.box("Metal3", -0.5, bus - 0.3, right + 0.5, bus + 0.3)
    return {"gnd": y - 1.1, "bias": y + height + 0.32, "buses": bus_y, "right": right, "nets": row}


def common_centroid(counts, columns, rows):
    """Point-symmetric assignment: the first half of the positions spread by error
    diffusion, the second half the same turned through 180 degrees."""
    half = columns * rows // 2
    share = {net: count // 2 for net, count in counts.items()}
    assert sum(share.values()) == half
    given = {net: 0 for net in counts}
    order = []
    for k in range(half):
        net = max(share, key=lambda n: share[n] * (k + 1) / half - given[n])
        given[net] += 1
        order.append(net)
    grid = [[None] * columns for _ in range(rows)]
    for k, net in enumerate(order):
        row, column = divmod(k, columns)
        grid[row][column] = net
        grid[rows - 1 - row][columns - 1 - column] = net
    return grid


# switches of one axis

def switch_row_width(devices):
    """Distance from a switch row's outer edge to the end of its last switch."""
    width = 2.5
    for _, total, ng, _, _, _ in SWITCHES:
        device = devices.get("nmosHV", w="%.4gu" % total, l="0.45u", ng=ng)
        width += max(b.right for b in devices.boxes(device, "Metal1")) + SWITCH_GAP
    return width


def switch_ma(source):
    """Largest DC current of a switch, from the net at its source."""
    return TAIL_MA if source == "sig" else BIT_MA[source]


def dac_axis(canvas, devices, axis, hbts, edge, top_y):
    """Gate and emitter tracks, the eight switches and the bottom tracks of one axis."""
    prefix = axis + "_"
    emitter = ("ea", "eb", "ed")
    gate_y = {net: top_y - 1.0 * k for k, net in enumerate(GATE_TRACKS)}
    track_y = {net: top_y - 9.0 - TRACK_PITCH * k for k, net in enumerate(TOP_TRACKS)}
    track_bottom = track_y[TOP_TRACKS[-1]] - TRACK_WIDTH / 2
    reach = max(width / ng + 0.75 + rated_width(switch_ma(source) / 2) for _, width, ng, _, source, _ in SWITCHES)
    device_y = track_bottom - 0.6 - reach
    bottom_width = {net: rated_width(switch_ma(net), 0.8) for net in BOTTOM_TRACKS}
    bottom_y = {}
    top = device_y - 1.8
    for net in BOTTOM_TRACKS:
        bottom_y[net] = top - bottom_width[net] / 2
        top -= bottom_width[net] + 0.6

    x = edge + 2.5
    taps = []
    for _, width, ng, drain, source, gate in SWITCHES:
        tap = switch(canvas, devices, x, device_y, width, ng, switch_ma(source))
        tap.update(drain_net=drain, source_net=source, gate_net=gate, ma=switch_ma(source))
        taps.append(tap)
        x = tap["right"] + SWITCH_GAP
    inner = x
    for tap in taps:
        ma = tap["ma"]
        gx, gy = tap["gate"]
        canvas.box("Metal2", gx - 0.25, gy - 0.2, gx + 0.25, gate_y[tap["gate_net"]] + 0.25)
        canvas.cuts("Via2", gx, gate_y[tap["gate_net"]], 1, 1)

        # drain bar up to its track
        dx, dy = tap["drain"]
        rows = rows_in(tap["bar"])
        canvas.cuts("Via2", dx, dy, rated_columns(ma, rows), rows)
        riser = rated_width(ma, 0.7)
        y = track_y[tap["drain_net"]]
        canvas.box("Metal3", dx - riser / 2, dy - tap["bar"] / 2, dx + riser / 2, y + 0.56)
        canvas.cuts("Via3", dx, y, rated_columns(ma, 3), 3)

        # source bar down to its track
        sx, sy = tap["source"]
        y = bottom_y[tap["source_net"]]
        rows = rows_in(bottom_width[tap["source_net"]])
        stub = rated_width(ma, 0.7)
        canvas.box("Metal2", sx - stub / 2, sy, sx + stub / 2, y)
        canvas.cuts("Via2", sx, y, rated_columns(ma, rows), rows)

    # tracks
    for net, y in gate_y.items():
        canvas.box("Metal3", edge, y - 0.25, inner, y + 0.25)
        canvas.label("Metal3", edge + 0.5, y, prefix + net)
    for net, y in track_y.items():
        canvas.box("Metal4", edge + 1.0, y - TRACK_WIDTH / 2, inner - 1.6, y + TRACK_WIDTH / 2)
        if net in emitter:
            canvas.cuts("Via4", hbts["strap_x"][net[1]], y, rated_columns(TAIL_MA, 3), 3)
    for net, y in bottom_y.items():
        canvas.box("Metal3", edge + 2.0, y - bottom_width[net] / 2, inner + 1.2, y + bottom_width[net] / 2)

    # substrate tie under the switches, taken to gnd at the outer edge
    tie_y = device_y - 2.0
    canvas.place(devices.get("ptap1", w="%.4gu" % (inner - 1.0 - (edge + 0.3)), l="0.78u"), edge + 0.3, tie_y)
    canvas.cuts("Via1", edge + 0.6, tie_y + 0.39, 1, 1)

    # sig on top and bottom joined in the gap after the sign switches, which leaves
    # the centre line free for the wide join
    join_x = taps[1]["right"] + SWITCH_GAP / 2
    canvas.box("Metal4", join_x - TRACK_WIDTH / 2, bottom_y["sig"] - bottom_width["sig"] / 2,
               join_x + TRACK_WIDTH / 2, track_y["sig"])
    rows = rows_in(bottom_width["sig"])
    canvas.cuts("Via3", join_x, bottom_y["sig"], rated_columns(TAIL_MA, rows), rows)

    # emitter straps from the HBT rows down to their tracks
    for net in emitter:
        group = net[1]
        x = hbts["strap_x"][group]
        canvas.box("Metal5", x - STRAP_WIDTH / 2, track_y[net] - TRACK_WIDTH / 2,
                   x + STRAP_WIDTH / 2, hbts["strap_top"][group])
    return {"bottom_y": bottom_y, "bottom_width": bottom_width, "tie": (edge + 0.6, tie_y + 0.39), "inner": inner}


# DAC array, both axes

def dac_array(root, sides, devices, axes, y_top):
    """Current-source units of both axes interleaved in one point-symmetric array, with a
    dummy row above and below. The I bit nodes leave at the left end, the Q ones at the right."""
    counts = {axis + "_" + net: count for axis in "iq" for net, count in DAC_COUNTS.items()}
    grid = common_centroid(counts, DAC_COLUMNS, DAC_ROWS)
    rows = [[None] * DAC_COLUMNS] + grid + [[None] * DAC_COLUMNS]
    width = unit_extent(devices, DAC_UNIT_W, DAC_COLUMNS + 2 * EDGE_DUMMIES)
    x0 = -width / 2
    placed = []
    for index, nets in enumerate(rows):
        y = y_top - UNIT_ROW_PITCH * (index + 1)
        placed.append(unit_row(root.at(x0, 0.0), devices, y, nets, DAC_UNIT_W, DAC_BUSES, bias=any(nets)))
    active = placed[1:-1]

    # Both ends are drawn in the I side's frame; the Q side is its mirror image.
    # Every unit row sinks a quarter of both tails and returns half of it at each end,
    # 1.5 mA on a 1.52 um Metal1 bar (1.52 mA) and six Via1 cuts (2.4 mA). A gnd strap
    # takes four rows and half the bias row, 6.6 mA, on 3.35 um of Metal2 (6.7 mA).
    end = x0
    row_ma = AXIS_MA / DAC_ROWS
    gnd_width = rated_width(AXIS_MA + BIAS_ROW_MA / 2)
    gnd_x = end - 1.0 - gnd_width / 2
    bias_x = gnd_x - gnd_width / 2 - 0.9
    strap_width = {net: rated_width(ma) for net, ma in BIT_MA.items()}
    strap_x = {}
    left = bias_x - 0.9
    for net, width in strap_width.items():
        strap_x[net] = left - width / 2
        left -= width + 0.6
    unit_ma = TAIL_MA / sum(DAC_COUNTS.values())
    for axis, canvas in sides.items():
        half = gnd_width / 2
        canvas.box("Metal2", gnd_x - half, placed[-1]["gnd"] - 0.3, gnd_x + half, placed[0]["gnd"] + 0.3)
        for row in placed:
            canvas.box("Metal1", gnd_x - half, row["gnd"] - 0.76, end, row["gnd"] + 0.76)
            canvas.cuts("Via1", gnd_x, row["gnd"], rated_columns(row_ma, 3), 3)
        canvas.box("Metal2", bias_x - 0.3, active[-1]["bias"] - 0.3, bias_x + 0.3, active[0]["bias"] + 0.3)
        for row in active:
            canvas.box("Metal1", bias_x - 0.3, row["bias"] - 0.13, end, row["bias"] + 0.13)
            canvas.cuts("Via1", bias_x, row["bias"], 1, 1)
            for net, x in strap_x.items():
                y = row["buses"][axis + "_" + net]
                row_ma = unit_ma * row["nets"].count(axis + "_" + net)
                assert row_ma <= METAL_MA_PER_UM * 0.6
                canvas.box("Metal3", x - strap_width[net] / 2, y - 0.3, end, y + 0.3)
                canvas.cuts("Via3", x, y, rated_columns(row_ma, 1), 1)
        bottom_y = axes[axis]["bottom_y"]
        bottom_width = axes[axis]["bottom_width"]
        for net, x in strap_x.items():
            low = active[-1]["buses"][axis + "_" + net]
            half = strap_width[net] / 2
            canvas.box("Metal4", x - half, low - 0.3, x + half, bottom_y[net] + bottom_width[net] / 2)
            rows = rows_in(bottom_width[net])
            canvas.cuts("Via3", x, bottom_y[net], rated_columns(BIT_MA[net], rows), rows)

        # gnd out to the switch row's substrate tie along the upper dummy row
        tie_x, tie_y = axes[axis]["tie"]
        top_gnd = placed[0]["gnd"]
        canvas.box("Metal1", tie_x - 0.3, top_gnd - 0.76, gnd_x, top_gnd + 0.76)
        canvas.cuts("Via1", tie_x, top_gnd, 1, 2)
        canvas.box("Metal2", tie_x - 0.3, top_gnd - 0.3, tie_x + 0.3, tie_y + 0.3)
    return {"gnd_x": gnd_x, "gnd_width": gnd_width, "bias_x": bias_x, "rows": placed}


# bias master, mirrors, base-bias sink, resistors and MIM below the array

def bias(root, sides, devices, dac, vcc_y, vcc_x):
    """The bias row shares the DAC array's gnd and gate straps. The base-bias resistors
    and the MIM sit under it."""
    last = dac["rows"][-1]
    x0 = -unit_extent(devices, BIAS_UNIT_W, len(BIAS_ROW) + 2 * EDGE_DUMMIES) / 2
    y = last["gnd"] + 1.1 - UNIT_ROW_PITCH
    buses = ["iref", "ib_lna", "ib_det", "vbias"]
    row = unit_row(root.at(x0, 0.0), devices, y, BIAS_ROW, BIAS_UNIT_W, buses)
    right = x0 + row["right"]
    gnd_x, bias_x = dac["gnd_x"], dac["bias_x"]

    # gnd and the gate bar out to both ends' straps
    half = dac["gnd_width"] / 2
    root.box("Metal1", gnd_x - half, row["gnd"] - 0.76, -gnd_x + half, row["gnd"] + 0.76)
    root.box("Metal1", bias_x - 0.3, row["bias"] - 0.13, -bias_x + 0.3, row["bias"] + 0.13)

    # The gnd bus joins both straps under the bias row and meets the pin at the centre
    # line, so each half carries one strap's current and the row bars split evenly.
    # The bias row's 1.19 mA goes down through four Via1 arrays of 1.2 mA.
    bus_top = row["gnd"] + 0.7
    bus_bottom = bus_top - dac["gnd_width"]
    root.box("Metal2", gnd_x - half, bus_bottom, -gnd_x + half, bus_top)
    for x in (x0, -x0):
        root.cuts("Via1", x, row["gnd"], rated_columns(BIAS_ROW_MA / 2, 3), 3)
    root.label("Metal2", 0.0, (bus_top + bus_bottom) / 2, "gnd")
    for canvas in sides.values():
        canvas.cuts("Via1", gnd_x, row["gnd"], rated_columns(BIAS_ROW_MA / 2, 3), 3)
        canvas.box("Metal2", gnd_x - half, bus_bottom, gnd_x + half, last["gnd"])
        canvas.cuts("Via1", bias_x, row["bias"], 1, 1)
        canvas.box("Metal2", bias_x - 0.3, row["bias"] - 0.3, bias_x + 0.3, dac["rows"][-2]["bias"])

    # master drain to the gate bar
    tap = right + 1.2
    root.box("Metal3", right, row["buses"]["iref"] - 0.3, tap + 0.3, row["buses"]["iref"] + 0.3)
    root.stack(1, 3, tap, row["bias"], 1, 2)
    root.box("Metal3", tap - 0.3, row["bias"] - 0.2, tap + 0.3, row["buses"]["iref"])
    for net in ("iref", "ib_lna", "ib_det"):
        root.label("Metal3", x0 + 1.0, row["buses"][net], net)

    # base-bias resistors under the row, their upper ends on vbias
    vbias_y = row["buses"]["vbias"]
    feed = devices.get("rppd", w="2u", l="4.25u")
    damp = devices.get("rppd", w="3.67u", l="0.5u")
    feed_x, damp_x = -13.0, -6.0
    feed_y = y - 9.0
    damp_y = feed_y + 3.75
    upper = feed_y + 4.25 + 0.28
    root.place(feed, feed_x, feed_y)
    root.place(damp, damp_x, damp_y)
    # the feed's 0.84 mA on 0.85 um of Metal1 and three cuts a level
    feed_cuts = rated_columns(FEED_MA, 1)
    strap = max(0.3, math.ceil(FEED_MA / METAL1_MA_PER_UM / 0.05 - 1e-9) * 0.05)
    root.box("Metal1", feed_x + 1.0, upper - 0.15, damp_x + 1.0, upper - 0.15 + strap)
    join_x = (feed_x + damp_x) / 2 + 0.5
    root.stack(1, 5, join_x, upper, feed_cuts, 1)
    root.box("Metal5", join_x - 0.4, upper - 0.2, join_x + 0.4, vbias_y + 0.3)
    root.stack(3, 5, join_x, vbias_y, feed_cuts, 1)
    root.label("Metal1", damp_x + 3.67 / 2, damp_y - 0.28, "vb")

    # feed's lower end to the vcc bus over the dump rows
    lower = feed_y - 0.28
    root.box("Metal1", vcc_x - 0.7, lower + 0.15 - strap, feed_x + 1.98, lower + 0.15)
    root.stack(1, 5, vcc_x, lower, feed_cuts, 1)
    root.box("Metal5", vcc_x - 0.4, lower - 0.2, vcc_x + 0.4, vcc_y + 0.3)
    root.stack(3, 5, vcc_x, vcc_y, feed_cuts, 1)

    # MIM under the row: top plate to vbias on TopMetal1, bottom plate to the row's gnd bar
    side = 25.0
    mim_x = 0.0
    mim_y = y - 3.6 - side - 0.6
    centre = mim_x + side / 2
    root.place(devices.get("cmim", w="25u", l="25u"), mim_x, mim_y)
    root.box("TopMetal1", centre - 1.0, mim_y + side - 1.0, centre + 1.0, vbias_y + 1.0)
    root.box("TopVia1", centre - 0.21, vbias_y - 0.21, centre + 0.21, vbias_y + 0.21)
    root.box("Metal5", centre - 0.4, vbias_y - 0.4, centre + 0.4, vbias_y + 0.4)
    root.stack(3, 5, centre, vbias_y, 2, 1)
    tie_x = mim_x + side - 3.0
    root.box("Metal5", tie_x - 1.0, mim_y + side, tie_x + 1.0, row["gnd"] + 0.5)
    root.stack(1, 5, tie_x, row["gnd"], 4, 2)


def build(path, png=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vmcore")
    devices = Devices(layout)
    root = Canvas(layout, top)
    sides = {"i": root, "q": Canvas(layout, top, pya.DTrans(pya.DTrans.M90))}

    # HBT arrays, I left and Q right of the centre line, which the output feeds follow
    hbts = {axis: hbt_axis(canvas, devices, axis) for axis, canvas in sides.items()}
    columns = hbts["i"]["columns"]
    record = output_buses(root, columns)
    for axis in sides:
        record += hbts[axis]["record"]
    vcc_y, vcc_bottom = vcc_bus(root, columns)

    # switch rows under the arrays, their inner ends at the centre line
    width = switch_row_width(devices)
    edge = min(-(CORE_GAP / 2 + width), hbts["i"]["strap_x"]["a"] - STRAP_WIDTH / 2 - 2.0)
    top_y = vcc_bottom - 2.4
    axes = {axis: dac_axis(canvas, devices, axis, hbts[axis], edge, top_y) for axis, canvas in sides.items()}

    # one DAC array for both axes, then the bias row
    y_top = min(axes["i"]["bottom_y"].values()) - 1.0
    dac = dac_array(root, sides, devices, axes, y_top)
    vcc_x = (columns[HBT_COLUMNS // 2] + columns[HBT_COLUMNS // 2 + 1]) / 2
    bias(root, sides, devices, dac, vcc_y, vcc_x)

    layout.write(path)
    with open(os.path.splitext(path)[0] + ".buses.json", "w") as handle:
        json.dump({"segments": record}, handle, indent=1)
    if png:
        picture(path, png)


def picture(path, png):
    """A plan view with the kit's layer colours, text layers hidden."""
    view = pya.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if properties.source_datatype in (2, 25) or properties.source_layer in (63, 51, 26, 40):
            properties.visible = False
        layer.next()
    view.zoom_fit()
    view.save_image(png, 900, 700)


def main():
    parser = argparse.ArgumentParser(description="Draw the vector-modulator core.")
    parser.add_argument("--out", default="build/gds/vmcore.gds")
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    build(args.out, args.png)


if __name__ == "__main__":
    main()
