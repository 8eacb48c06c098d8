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
"""

import argparse
import pathlib
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--hbt", action="append", default=[], metavar="NAME=VALUE",
                        help="an instance parameter for every npn13g2 that lacks it")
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
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce: {error}")
    args.target.write_text(f"* merged from {args.source} by layout/reduce.py\n" + reduced)
    print(f"reduce: {merged} units merged, {dropped} tied dummies dropped")


if __name__ == "__main__":
    main()
