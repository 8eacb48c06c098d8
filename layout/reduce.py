"""Merge the extracted core's parallel MOS units into one device each, for simulation.

The DAC and bias arrays are drawn as hundreds of single-finger units, and each
one costs as much simulator time as a whole device. Units with the same gate,
bulk, channel terminals and length are one device in the schematic, so they
are written back as one device with the summed width, fingers and junctions.
Units with all four terminals on one net (the edge dummies) carry no current
and are dropped. Resistors and capacitors pass through unchanged, and so do
HBTs, except that `--hbt NAME=VALUE` adds an instance parameter that the drawing
cannot carry (the schematic's selft=0, no self-heating) to every npn13g2 that
does not set it already.

With `--buses FILE` (written by the drawing next to its GDS), the output and
base buses get a series resistor each, which Magic's capacitance-only
extraction leaves out. The drawing lists each bus as straight pieces between
its loads, each with the share of the net's load current that it carries. A
piece's R is the kit's sheet resistance times its squares, and its L the
partial self-inductance per length of the whole straight line less the mutual
inductance to the line of the opposite phase beside it, since both carry the
differential current. Weighting every piece by its share squared gives the
series R and L that dissipate and store the same as the bus when the loads draw
equal currents (a third of the whole for a uniformly loaded line). Every load of
the net, wiring capacitance too, is put behind the sum, which is printed piece
by piece with the net's extracted capacitance. Only the resistance goes into
the netlist: signoff refuses any element of a drawn cell's netlist that is not
a kit device, a resistor or a capacitor, so the inductance is printed and not
simulated.
"""

import argparse
import json
import math
import pathlib
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


# kit's interconnect: sheet resistance (ohm/sq) and thickness (um), typical
STACK = {
    "Metal1": (0.110, 0.42), "Metal2": (0.088, 0.49), "Metal3": (0.088, 0.49), "Metal4": (0.088, 0.49),
    "Metal5": (0.088, 0.49), "TopMetal1": (0.018, 2.0), "TopMetal2": (0.011, 3.0),
}
MU0_2PI = 0.2e-12  # H/um


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number such as 4.5u or 1.53p, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_call(line):
    """Fields and positional fields (four terminals and the model) of a four-terminal subcircuit call, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5:
        return None
    return fields, positional


def parse_mos(line):
    """Name, terminals, model and parameters of a MOS subcircuit call, or None for any other line."""
    call = device_call(line)
    if call is None or call[1][4].lower() not in MOS_MODELS:
        return None
    fields, positional = call
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{fields[0]}: no w or l")
    return fields[0], positional[:4], positional[4].lower(), params


def hbt_with(line, extra):
    """An npn13g2 call with the parameters of `extra` that it does not set, or the line as it is."""
    call = device_call(line) if extra else None
    if call is None or call[1][4].lower() != "npn13g2":
        return line
    fields = call[0]
    present = {field.partition("=")[0].lower() for field in fields if "=" in field}
    return " ".join(fields + [f"{key}={text}" for key, text in extra.items() if key not in present])


def reduce(text, hbt=None):
    """The netlist with parallel MOS units merged, all-tied dummies dropped and `hbt` added to the HBTs."""
    out, groups, order = [], {}, []
    dropped = merged = 0
    for line in logical_lines(text):
        line = hbt_with(line, hbt or {})
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends"):
                out.extend(emit(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        if drain == gate == source == bulk:
            dropped += 1
            continue
        numbers = {key: value(params.get(key, "1" if key == "ng" else "0")) for key in SUMMED}
        if drain > source:
            drain, source = source, drain
            numbers["as"], numbers["ad"] = numbers["ad"], numbers["as"]
            numbers["ps"], numbers["pd"] = numbers["pd"], numbers["ps"]
        rest = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED))
        key = (model, drain, gate, source, bulk, rest)
        if key in groups:
            merged += 1
            for field in SUMMED:
                groups[key]["numbers"][field] += numbers[field]
        else:
            groups[key] = {"name": name, "numbers": numbers}
            order.append(key)
    if order:
        raise NetlistError("MOS devices after the last .ends")
    return "\n".join(out) + "\n", merged, dropped


def emit(groups, order):
    lines = []
    for key in order:
        model, drain, gate, source, bulk, rest = key
        numbers = groups[key]["numbers"]
        fields = [groups[key]["name"], drain, gate, source, bulk, model]
        fields += [f"w={numbers['w']:.6g}", f"ng={int(round(numbers['ng']))}"]
        fields += [f"{field}={numbers[field]:.6g}" for field in ("as", "ad", "ps", "pd")]
        fields += [f"{field}={text}" for field, text in rest]
        lines.append(" ".join(fields))
    return lines


def bar_inductance(length, width, thickness):
    """Partial self-inductance (H) of a straight rectangular bar, lengths in um."""
    size = width + thickness
    return MU0_2PI * length * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def mutual_inductance(length, distance):
    """Mutual inductance (H) of two parallel filaments of one length, lengths in um."""
    ratio = length / distance
    return MU0_2PI * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def segment_values(segment):
    """R (ohm) and L (H) of one drawn segment, and the weight that the netlist gives them."""
    try:
        net = segment["net"]
        metal = segment["metal"]
        length, width = float(segment["length"]), float(segment["width"])
        line = float(segment.get("line") or length)
        share = float(segment["share"])
        pitch = segment.get("pitch")
        pitch = None if pitch is None else float(pitch)
    except (KeyError, TypeError, ValueError) as error:
        raise NetlistError(f"bus segment {segment!r}: {error!r}")
    if metal not in STACK:
        raise NetlistError(f"{net}: no sheet resistance for {metal!r}")
    if not (0 < length <= line and width > 0 and 0 < share <= 1) or (pitch is not None and not pitch > width):
        raise NetlistError(f"{net}: impossible segment {segment!r}")
    sheet, thickness = STACK[metal]
    resistance = sheet * length / width
    per_length = bar_inductance(line, width, thickness)
    if pitch is not None:
        per_length -= mutual_inductance(line, pitch)
    inductance = per_length * length / line
    return resistance, inductance, share ** 2


def node_fields(fields):
    """Indices of the node fields of an element line."""
    kind = fields[0][0].lower()
    if kind in "rcl":
        return [1, 2]
    if kind == "x":
        positional = [index for index, field in enumerate(fields) if index and "=" not in field]
        return positional[:-1]
    raise NetlistError(f"{fields[0]}: cannot place bus segments around this element")


def add_buses(text, segments):
    """The netlist with each bus net's loads moved behind its series R, and the lines
    that report the R and L."""
    buses = {}
    for segment in segments:
        resistance, inductance, share = segment_values(segment)
        buses.setdefault(segment["net"], []).append((segment, resistance, inductance, share))
    if not buses:
        raise NetlistError("no bus segments")
    inner = {net: f"{net}_bus" for net in buses}
    capacitance = dict.fromkeys(buses, 0.0)
    out, found, report = [], set(), []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            if fields and fields[0].lower() == ".subckt":
                found |= set(fields[2:]) & set(buses)
            if fields and fields[0].lower() == ".ends":
                for net, parts in buses.items():
                    if net in found:
                        resistance = sum(r * share for _, r, _, share in parts)
                        out.append(f"rbus_{net} {net} {inner[net]} {resistance:.4g}")
            out.append(line)
            continue
        indices = node_fields(fields)
        if fields[0][0].lower() == "c":
            for index in indices:
                if fields[index] in buses:
                    capacitance[fields[index]] += value(fields[3])
        for index in indices:
            if fields[index] in inner:
                fields[index] = inner[fields[index]]
        out.append(" ".join(fields))
    missing = sorted(set(buses) - found)
    if missing:
        raise NetlistError(f"bus nets that are no port: {', '.join(missing)}")
    for net, parts in buses.items():
        for segment, resistance, inductance, share in parts:
            report.append(f"segment {net} {segment.get('part', '')}: {float(segment['length']):.1f} um of "
                          f"{segment['metal']}, {float(segment['width']):.2f} um wide: "
                          f"R {resistance:.3g} ohm, L {inductance * 1e12:.3g} pH, weight {share:.3g}")
        resistance = sum(r * share for _, r, _, share in parts)
        inductance = sum(ind * share for _, _, ind, share in parts)
        report.append(f"bus {net}: extracted C {capacitance[net] * 1e15:.2f} fF, "
                      f"series R {resistance:.3g} ohm added, L {inductance * 1e12:.3g} pH for the core_bus cell of the top level")
    return "\n".join(out) + "\n", report


def read_buses(path):
    try:
        record = json.loads(path.read_text())
        segments = record["segments"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: {error}")
    if not isinstance(segments, list):
        raise NetlistError(f"{path}: segments is no list")
    return segments


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--hbt", action="append", default=[], metavar="NAME=VALUE",
                        help="an instance parameter for every npn13g2 that lacks it")
    parser.add_argument("--buses", type=pathlib.Path, metavar="FILE",
                        help="bus segments from the drawing, added in series with their nets")
    args = parser.parse_args(argv)
    try:
        hbt = {}
        for item in args.hbt:
            key, sep, text = item.partition("=")
            if not sep or not key or not text or " " in item:
                raise NetlistError(f"--hbt wants NAME=VALUE, not {item!r}")
            hbt[key.lower()] = text
        text = args.source.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{args.source}: no subcircuit")
        reduced, merged, dropped = reduce(text, hbt)
        report = []
        if args.buses:
            reduced, report = add_buses(reduced, read_buses(args.buses))
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce: {error}")
    args.target.write_text(f"* merged from {args.source} by layout/reduce.py\n" + reduced)
    print(f"reduce: {merged} units merged, {dropped} tied dummies dropped")
    for line in report:
        print(f"reduce: {line}")


if __name__ == "__main__":
    main()
