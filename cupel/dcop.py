"""Largest HBT Vce and reverse Vbe, and the least modulator Vcb, from operating points."""

import argparse
import re
import sys

from cupel.data import DataError, print_figure, run_folder

DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?(q\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
NODE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_devices(path):
    """Collector, base and emitter nodes of every bipolar device in `listing expand`."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    devices = {}
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            devices[match.group(1)] = match.group(2, 3, 4)
    if not devices:
        raise DataError(f"{path}: no bipolar device listed")
    return devices


def read_nodes(path):
    """Node voltages from `print all` after an operating point."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    nodes = {"0": 0.0, "gnd": 0.0}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = NODE.match(line)
        if not match:
            raise DataError(f"{path}:{number}: unreadable line {line.strip()!r}")
        try:
            nodes[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
    return nodes


def junctions(devices, nodes):
    """Vce, Vcb and Vbe of each device."""
    result = {}
    for name, terminals in devices.items():
        try:
            c, b, e = (nodes[t.lower()] for t in terminals)
        except KeyError as missing:
            raise DataError(f"{name}: no voltage for node {missing}") from None
        result[name] = {"vce": c - e, "vcb": c - b, "vbe": b - e}
    return result


def worst(values, key, pick):
    """Name and value of the device that `pick` (max or min) chooses for `key`."""
    name = pick(values, key=lambda n: values[n][key])
    return name, values[name][key]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, required=True, help="operating points nodes_0.txt ...")
    parser.add_argument("--modulator", default="xvm", help="instance whose devices give the least Vcb")
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        devices = read_devices(folder / "devices.txt")
        quads = {n for n in devices if f".{args.modulator}." in n}
        if not quads:
            raise DataError(f"no device under {args.modulator}")
        vce, vcb, reverse = [], [], []
        for k in range(args.points):
            values = junctions(devices, read_nodes(folder / f"nodes_{k}.txt"))
            vce.append(worst(values, "vce", max) + (k,))
            vcb.append(worst({n: values[n] for n in quads}, "vcb", min) + (k,))
            reverse.append(worst(values, "vbe", min) + (k,))
    except DataError as error:
        sys.exit(f"dc: {error}")
    name, value, point = max(vce, key=lambda item: item[1])
    print_figure("vce_max_v", value, 3)
    print(f"# largest Vce {value:.3f} V at {name}, point {point}")
    name, value, point = min(vcb, key=lambda item: item[1])
    print_figure("vm_vcb_min_v", value, 3)
    print(f"# least modulator Vcb {value:.3f} V at {name}, point {point}")
    name, value, point = min(reverse, key=lambda item: item[1])
    print_figure("vbe_reverse_max_v", max(0.0, -value), 3)
    print(f"# most reverse Vbe {value:.3f} V at {name}, point {point}")


if __name__ == "__main__":
    main()
