# Vector-modulator core layout from the kit's PCells, written to build/gds/vmcore.gds
import argparse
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
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
CUT, CUT_PITCH, ENCLOSURE = 0.19, 0.41, 0.05

# HBT rows: pitch, half gap at the centre line, and local bus heights (um)
HBT_PITCH = 7.2
HBT_COLUMNS = 12
CENTRE_GAP = 1.0
EMITTER_Y = {"a": 2.6, "b": 0.0, "d": -2.6}
COLLECTOR_Y = [4.8, 6.4, 8.0]
BASE_Y = [-3.9, -6.5]
ROW_SPACING = 10.4

# Point-symmetric placement of one axis: both rows hold two of every group.
HBT_ROWS = [
    ["ap", "bn", "dp", "an", "bp", "dn", "dn", "bp", "an", "dp", "bn", "ap"],
    ["an", "bp", "dn", "ap", "bn", "dp", "dp", "bn", "ap", "dn", "bp", "an"],
]
COLLECTOR = {"ap": "outp", "an": "outn", "bp": "outn", "bn": "outp", "dp": "vcc", "dn": "vcc"}

# DAC current-source units: 4.5 um / 0.5 um each, 86 + 36 + 18 of them per axis
UNIT_PITCH = 1.6
DAC_UNIT_W = 4.5
DAC_COLUMNS = 35
DAC_COUNTS = {"n2": 86, "n1": 36, "n0": 18}
BIAS_UNIT_W = 6.3
BIAS_ROW = ["vbias"] * 3 + ["ib_lna", "iref", "ib_det"] + ["vbias"] * 6 + ["ib_det", "iref", "ib_lna"] + ["vbias"] * 3
EDGE_DUMMIES = 2
UNIT_ROW_PITCH = 9.4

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
GATE_TRACKS = ["negb", "neg", "mag2b", "mag2", "mag1b", "mag1", "mag0b", "mag0"]
TOP_TRACKS = ["ea", "eb", "ed", "sig"]
BOTTOM_TRACKS = ["sig", "n2", "n1", "n0"]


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

def hbt(canvas, devices, x, emitter_net_y, collector_y, base_y, base_offset):
    """One npn13G2 at (x, 0) with stubs to its collector, base and emitter buses. The two
    rows share the base buses, so their base stubs sit to either side of the centre."""
    canvas.place(devices.get("npn13G2", Nx=1), x, 0.0)

    # collector strip up to its M3 bus
    # The via pads stay inside the strips, because the emitter pad between them is
    # wide metal and needs 0.24 um.
    canvas.cuts("Via1", x, 1.13, 3, 1, enclose_y=0.01)
    canvas.box("Metal2", x - 0.35, 1.04, x + 0.35, collector_y)
    canvas.cuts("Via2", x, collector_y, 2, 1)

    # base strip down to its M3 bus
    base_x = x + base_offset
    canvas.cuts("Via1", base_x, -1.14, 1, 1, enclose_y=0.01)
    canvas.box("Metal2", base_x - 0.2, -1.14, base_x + 0.2, base_y)
    canvas.cuts("Via2", base_x, base_y, 1, 1)

    # emitter pad to its M4 bus through the row
    canvas.cuts("Via2", x, 0.0, 2, 1)
    canvas.box("Metal3", x - 0.35, min(0.0, emitter_net_y) - 0.3, x + 0.35, max(0.0, emitter_net_y) + 0.3)
    canvas.cuts("Via3", x, emitter_net_y, 2, 1)


def hbt_axis(canvas, devices, axis):
    """One axis (24 HBTs in two rows) left of the centre line, with its straps at the outer end."""
    columns = [-(CENTRE_GAP + HBT_PITCH / 2 + HBT_PITCH * (HBT_COLUMNS - 1 - c)) for c in range(HBT_COLUMNS)]
    outer = columns[0] - 3.35
    strap_x = {"a": outer - 5.4, "b": outer - 3.4, "d": outer - 1.4}
    collector_strap_x = {"outp": outer - 7.4, "vcc": outer - 9.0, "outn": outer - 10.6}
    edge = outer - 12.0
    base_nets = [axis + "p", axis + "n"]
    for row, pattern in enumerate(HBT_ROWS):
        flip = row == 1
        centre = -ROW_SPACING * row
        local = canvas.at(0.0, centre, mirror_y=flip)
        # vcc runs between outp and outn to keep their coupling low
        order = ["outp", "vcc", "outn"] if not flip else ["outn", "vcc", "outp"]
        collector_y = {net: y for net, y in zip(order, COLLECTOR_Y)}
        base_local = BASE_Y if not flip else [-(ROW_SPACING + y) for y in BASE_Y]
        base_y = {net: y for net, y in zip(base_nets, base_local)}
        for x, kind in zip(columns, pattern):
            group, side = kind[0], kind[1]
            hbt(local, devices, x, EMITTER_Y[group], collector_y[COLLECTOR[kind]], base_y[axis + side],
                0.7 if flip else -0.7)

        # row buses: collectors to the centre line, emitters to their straps
        for net, y in collector_y.items():
            local.box("Metal3", collector_strap_x[net] - 0.4, y - 0.4, 0.0, y + 0.4)
            local.stack(3, 5, collector_strap_x[net], y, 2, 2)
            if not flip and net != "vcc":
                local.label("Metal3", -2.0, y, net)
        for group, y in EMITTER_Y.items():
            local.box("Metal4", strap_x[group] - 0.4, y - 0.4, columns[-1] + 0.5, y + 0.4)
            local.cuts("Via4", strap_x[group], y, 1, 2)

    # shared base buses between the rows, out to the edge for the ports
    for net, y in zip(base_nets, BASE_Y):
        canvas.box("Metal3", edge, y - 0.25, columns[-1] + 1.2, y + 0.25)
        canvas.label("Metal3", edge + 0.5, y, net)

    # collector straps join the rows
    top = COLLECTOR_Y
    bottom = [-ROW_SPACING - y for y in COLLECTOR_Y]
    spans = {"outp": (top[0], bottom[2]), "vcc": (top[1], bottom[1]), "outn": (top[2], bottom[0])}
    for net, (y_top, y_bottom) in spans.items():
        x = collector_strap_x[net]
        canvas.box("Metal5", x - 0.4, y_bottom - 0.5, x + 0.4, y_top + 0.5)
    return strap_x, edge


# MOS devices

def switch(canvas, devices, x, y, width, ng, length=0.45):
    """An nmosHV with its gate bar on Metal1 (tapped at the left), sources on a Metal1 bar
    below and drains on a Metal2 bar above. Returns the tap points."""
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

    # sources down, drains up
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            canvas.box("Metal1", strip.left, y - 0.45, strip.right, y)
        else:
            centre = strip.center().x
            canvas.box("Metal1", centre - 0.105, y, centre + 0.105, top)
            canvas.box("Metal2", centre - 0.105, y + 0.15, centre + 0.105, top + 0.75)
            via = y + 0.3
            while via + CUT < top - 0.25:
                canvas.box("Via1", centre - 0.095, via, centre + 0.095, via + CUT)
                via += 0.8
    sources = strips[0::2]
    drains = strips[1::2]
    canvas.box("Metal1", sources[0].left, y - 1.05, sources[-1].right, y - 0.45)
    canvas.box("Metal2", drains[0].center().x - 0.105, top + 0.75, drains[-1].center().x + 0.105, top + 1.35)
    mid = (sources[0].left + sources[-1].right) / 2
    drain_mid = (drains[0].center().x + drains[-1].center().x) / 2
    return {
        "gate": gate_tap, "source": (mid, y - 0.75), "drain": (drain_mid, top + 1.05),
        "right": strips[-1].right, "top": top,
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
    return {"gnd": y - 1.1, "bias": y + height + 0.32, "buses": bus_y, "right": right}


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


# one axis of switches and its DAC array

def dac_axis(canvas, devices, axis, strap_x, edge, top_y):
    """Gate and emitter tracks, the eight switches and the bottom tracks of one axis."""
    prefix = axis + "_"
    emitter = ("ea", "eb", "ed")
    gate_y = {net: top_y - 1.0 * k for k, net in enumerate(GATE_TRACKS)}
    track_y = {net: top_y - 9.0 - 2.0 * k for k, net in enumerate(TOP_TRACKS)}
    device_top = top_y - 9.0 - 2.0 * len(TOP_TRACKS) + 1.0
    tallest = max(width / ng for _, width, ng, _, _, _ in SWITCHES)
    device_y = device_top - tallest - 1.35
    bottom_y = {net: device_y - 2.2 - 1.4 * k for k, net in enumerate(BOTTOM_TRACKS)}

    x = edge + 2.5
    taps = []
    for _, width, ng, drain, source, gate in SWITCHES:
        tap = switch(canvas, devices, x, device_y, width, ng)
        tap.update(drain_net=drain, source_net=source, gate_net=gate)
        taps.append(tap)
        x = tap["right"] + 2.2
    inner = x
    for tap in taps:
        gx, gy = tap["gate"]
        canvas.box("Metal2", gx - 0.25, gy - 0.2, gx + 0.25, gate_y[tap["gate_net"]] + 0.25)
        canvas.cuts("Via2", gx, gate_y[tap["gate_net"]], 1, 1)
        dx, dy = tap["drain"]
        canvas.cuts("Via2", dx, dy, 2, 1)
        canvas.box("Metal3", dx - 0.35, dy - 0.2, dx + 0.35, track_y[tap["drain_net"]] + 0.3)
        canvas.cuts("Via3", dx, track_y[tap["drain_net"]], 2, 1)
        sx, sy = tap["source"]
        canvas.cuts("Via1", sx, sy, 2, 1)
        canvas.box("Metal2", sx - 0.35, sy + 0.2, sx + 0.35, bottom_y[tap["source_net"]] - 0.3)
        canvas.cuts("Via2", sx, bottom_y[tap["source_net"]], 2, 1)

    # tracks
    for net, y in gate_y.items():
        canvas.box("Metal3", edge, y - 0.25, inner, y + 0.25)
        canvas.label("Metal3", edge + 0.5, y, prefix + net)
    for net, y in track_y.items():
        start = strap_x[net[1]] - 0.4 if net in emitter else taps[0]["gate"][0]
        end = inner + 1.0 if net == "sig" else inner - 1.6
        canvas.box("Metal4", start, y - 0.4, end, y + 0.4)
        if net in emitter:
            canvas.cuts("Via4", strap_x[net[1]], y, 1, 2)
    for net, y in bottom_y.items():
        canvas.box("Metal3", edge + 2.0, y - 0.4, inner + 1.2, y + 0.4)

    # substrate tie under the switches, taken to gnd at the outer strap
    tie_y = device_y - 2.0
    canvas.place(devices.get("ptap1", w="%.4gu" % (inner - 1.0 - (edge + 0.3)), l="0.78u"), edge + 0.3, tie_y)
    canvas.cuts("Via1", edge + 0.6, tie_y + 0.39, 1, 1)

    # sig on top and bottom joined beside the last switch
    canvas.box("Metal4", inner + 0.2, bottom_y["sig"] - 0.4, inner + 1.0, track_y["sig"] + 0.4)
    canvas.cuts("Via3", inner + 0.6, bottom_y["sig"], 1, 2)

    # emitter straps from the HBT rows down to their tracks
    for net in emitter:
        sx = strap_x[net[1]]
        canvas.box("Metal5", sx - 0.4, track_y[net] - 0.5, sx + 0.4, EMITTER_Y["a"] + 0.4)
    return bottom_y, tie_y + 0.39


def dac_array(canvas, devices, bottom_y, tie_y, x0, y_top):
    """Current-source units of one axis: a dummy row above and below, four point-symmetric
    rows between, and straps at the inner end."""
    grid = common_centroid(DAC_COUNTS, DAC_COLUMNS, 4)
    rows = [[None] * DAC_COLUMNS] + grid + [[None] * DAC_COLUMNS]
    buses = ["n2", "n1", "n0"]
    placed = []
    for index, nets in enumerate(rows):
        y = y_top - UNIT_ROW_PITCH * (index + 1)
        active = any(nets)
        placed.append(unit_row(canvas.at(x0, 0.0), devices, y, nets, DAC_UNIT_W, buses, bias=active))
    right = x0 + placed[0]["right"]

    # straps: gnd and bias on Metal2, the bit nodes on Metal4 up to the bottom tracks
    gnd_x, bias_x = right + 1.3, right + 2.5
    strap_x = {net: right + 3.7 + 1.2 * k for k, net in enumerate(buses)}
    top = placed[0]["gnd"]
    bottom = placed[-1]["gnd"]
    canvas.box("Metal2", gnd_x - 0.3, bottom - 0.3, gnd_x + 0.3, top + 0.3)
    for row in placed:
        canvas.box("Metal1", right, row["gnd"] - 0.76, gnd_x + 0.3, row["gnd"] + 0.76)
        canvas.cuts("Via1", gnd_x, row["gnd"], 1, 2)
    active_rows = placed[1:-1]
    canvas.box("Metal2", bias_x - 0.3, active_rows[-1]["bias"] - 0.3, bias_x + 0.3, active_rows[0]["bias"] + 0.3)
    for row in active_rows:
        canvas.box("Metal1", right, row["bias"] - 0.13, bias_x + 0.3, row["bias"] + 0.13)
        canvas.cuts("Via1", bias_x, row["bias"], 1, 1)
        for net, y in row["buses"].items():
            canvas.box("Metal3", right, y - 0.3, strap_x[net] + 0.3, y + 0.3)
            canvas.cuts("Via3", strap_x[net], y, 1, 1)
    for net, x in strap_x.items():
        low = active_rows[-1]["buses"][net]
        canvas.box("Metal4", x - 0.3, low - 0.3, x + 0.3, bottom_y[net] + 0.4)
        canvas.cuts("Via3", x, bottom_y[net], 1, 2)

    # gnd out to the outer strap, which also takes the switch row's substrate tie
    for row in placed:
        canvas.box("Metal1", x0 - 3.7, row["gnd"] - 0.76, x0, row["gnd"] + 0.76)
        canvas.cuts("Via1", x0 - 3.4, row["gnd"], 1, 2)
    canvas.box("Metal2", x0 - 3.7, placed[-1]["gnd"] - 0.3, x0 - 3.1, tie_y + 0.3)
    canvas.label("Metal2", x0 - 3.4, placed[-1]["gnd"], "gnd")
    return {"gnd_x": gnd_x, "bias_x": bias_x, "rows": placed, "right": right}


# bias master, mirrors, base-bias sink, resistors and MIM on the centre line

def centre(canvas, devices, dac):
    """The bias row sits level with the first active DAC row, so its gnd bar joins theirs."""
    rows = dac["rows"]
    x0 = -unit_extent(devices, BIAS_UNIT_W, len(BIAS_ROW) + 2 * EDGE_DUMMIES) / 2
    y = rows[1]["gnd"] + 1.1
    buses = ["iref", "ib_lna", "ib_det", "vbias"]
    row = unit_row(canvas.at(x0, 0.0), devices, y, BIAS_ROW, BIAS_UNIT_W, buses)
    right = x0 + row["right"]
    bias_x = -dac["bias_x"]
    gnd_x = -dac["gnd_x"]

    # gnd and the gate bar out to both DAC arrays' straps
    canvas.box("Metal1", -gnd_x - 0.3, row["gnd"] - 0.76, gnd_x + 0.3, row["gnd"] + 0.76)
    canvas.box("Metal1", -bias_x - 0.3, row["bias"] - 0.13, bias_x + 0.3, row["bias"] + 0.13)
    for side in (-1, 1):
        canvas.cuts("Via1", side * bias_x, row["bias"], 1, 1)
        canvas.box("Metal2", side * bias_x - 0.3, rows[1]["bias"], side * bias_x + 0.3, row["bias"] + 0.3)

    # master drain to the gate bar
    tap = right + 1.2
    canvas.box("Metal3", right, row["buses"]["iref"] - 0.3, tap + 0.3, row["buses"]["iref"] + 0.3)
    canvas.stack(1, 3, tap, row["bias"], 1, 2)
    canvas.box("Metal3", tap - 0.3, row["bias"] - 0.2, tap + 0.3, row["buses"]["iref"])
    for net in ("iref", "ib_lna", "ib_det"):
        canvas.label("Metal3", x0 + 1.0, row["buses"][net], net)

    # base-bias resistors between the switch rows: vcc above, vbias below
    vbias_y = row["buses"]["vbias"]
    feed = devices.get("rppd", w="2u", l="4.25u")
    damp = devices.get("rppd", w="3.67u", l="0.5u")
    feed_y = vbias_y + 3.0
    canvas.place(feed, -1.0, feed_y)
    canvas.place(damp, 2.5, feed_y)
    for x in (0.0, 2.5 + 3.67 / 2):
        canvas.stack(1, 3, x, feed_y - 0.28, 2, 1)
        canvas.box("Metal3", x - 0.3, vbias_y, x + 0.3, feed_y - 0.28)
    canvas.stack(1, 5, 0.0, feed_y + 4.25 + 0.28, 2, 1)
    canvas.box("Metal5", -0.4, feed_y + 4.25 + 0.28, 0.4, COLLECTOR_Y[1])
    canvas.stack(3, 5, 0.0, COLLECTOR_Y[1], 2, 1)
    canvas.label("Metal5", 0.0, COLLECTOR_Y[1] - 2.0, "vcc")
    canvas.box("Metal1", 2.5 + 0.02, feed_y + 0.63, 2.5 + 3.65, feed_y + 0.93)
    canvas.label("Metal1", 2.5 + 3.67 / 2, feed_y + 0.78, "vb")

    # MIM below the bias row: top plate to vbias, bottom plate to the lowest gnd bar
    side = 25.0
    mim_y = rows[-1]["gnd"] + 2.5
    canvas.place(devices.get("cmim", w="25u", l="25u"), -side / 2, mim_y)
    canvas.box("TopMetal1", -1.0, mim_y + side - 1.0, 1.0, vbias_y + 1.0)
    canvas.box("TopVia1", -0.21, vbias_y - 0.21, 0.21, vbias_y + 0.21)
    canvas.box("Metal5", -0.4, vbias_y - 0.4, 0.4, vbias_y + 0.4)
    canvas.stack(3, 5, 0.0, vbias_y, 2, 1)
    canvas.box("Metal3", -0.3, vbias_y - 0.3, 0.3, vbias_y + 0.3)
    canvas.box("Metal5", -2.0, rows[-1]["gnd"] - 0.5, 2.0, mim_y)
    canvas.stack(1, 5, 0.0, rows[-1]["gnd"], 4, 2)
    canvas.box("Metal1", -gnd_x - 0.3, rows[-1]["gnd"] - 0.76, gnd_x + 0.3, rows[-1]["gnd"] + 0.76)
    canvas.label("Metal1", -gnd_x + 1.0, rows[-1]["gnd"], "gnd")


def build(path, png=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vmcore")
    devices = Devices(layout)
    root = Canvas(layout, top)
    sides = {"i": root, "q": Canvas(layout, top, pya.DTrans(pya.DTrans.M90))}

    # The Q side is the I side mirrored about the centre line, so the two axes load
    # their base and emitter nodes alike.
    for axis, canvas in sides.items():
        strap_x, edge = hbt_axis(canvas, devices, axis)
        bottom_y, tie_y = dac_axis(canvas, devices, axis, strap_x, edge, -ROW_SPACING - COLLECTOR_Y[2] - 2.4)
        dac = dac_array(canvas, devices, bottom_y, tie_y, edge + 4.0, min(bottom_y.values()) - 1.0)

    # The centre takes its strap positions from the last (Q) array, which mirror the I array's.
    centre(root, devices, dac)

    layout.write(path)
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
