"""IEEE noise figure and each block's share from ngspice .noise output."""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

from cupel.data import DataError, print_figure, run_folder
from cupel.states import STATES

T0_KELVIN = 290.0
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "cupel.limits.toml"
SOURCE = "onoise_rsource"
TOTAL = "onoise_spectrum"
LINE = re.compile(r"^\s*(.+?)\s*=\s*(\S+)\s*$")


def read_contributions(path):
    """The `name = value` lines that `print all > file` wrote from the noise1 plot."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise DataError(f"{path}:{number}: unreadable line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(value) or value < 0:
            raise DataError(f"{path}:{number}: {match.group(1)} is {value}")
        values[match.group(1).lower()] = value
    for name in (TOTAL, SOURCE):
        if name not in values:
            raise DataError(f"{path}: no {name}")
    if values[SOURCE] <= 0:
        raise DataError(f"{path}: the source resistor makes no noise")
    return values


def noise_factor(total, source, temp_kelvin):
    """F from output densities taken with every part, the source too, at temp_kelvin.

    The added noise is what is not the source's; the source's own share is scaled
    to 290 K as the IEEE definition asks.
    """
    if total < source:
        raise DataError("total output noise below the source's own")
    source_power_t0 = source ** 2 * T0_KELVIN / temp_kelvin
    return 1 + (total ** 2 - source ** 2) / source_power_t0


def block_of(name, blocks):
    """The block whose instance name comes first in a contribution's name, else 'other'.

    The first match counts, so a mirror named xlna inside xvm stays with xvm.
    """
    found = []
    for block in blocks:
        match = re.search(rf"(^|[._]){re.escape(block)}([._]|$)", name)
        if match:
            found.append((match.start(), block))
    return min(found)[1] if found else "other"


def shares(values, blocks):
    """Each block's share of the added output noise power, percent.

    A device's parts (name_thermal, name_ic, ...) are skipped where its total
    (name) is listed, so nothing is counted twice.
    """
    added = {}
    for name, value in values.items():
        if not name.startswith("onoise_") or name in (TOTAL, SOURCE):
            continue
        if any(name[:i] in values for i, char in enumerate(name) if char == "_"):
            continue
        block = block_of(name[len("onoise_"):], blocks)
        added[block] = added.get(block, 0.0) + value ** 2
    total = sum(added.values())
    if total <= 0:
        raise DataError("no device makes noise besides the source")
    return {block: 100 * power / total for block, power in added.items()}


def corner_temperature(name, limits=LIMITS):
    """The temperature in C of a named corner of the limits file."""
    try:
        corners = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{limits}: no corners ({error})") from None
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1 or "temp" not in found[0]:
        raise DataError(f"{limits}: no corner {name!r} with a temperature")
    return found[0]["temp"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--states", type=int, default=STATES)
    parser.add_argument("--blocks", default="xlna,xbalun,xiqgen,xvm,xdet,xcoil",
                        help="instance names whose devices are grouped")
    parser.add_argument("--corner", help="a corner of the limits file, whose temperature the run took")
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        temp = corner_temperature(args.corner) if args.corner else os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise DataError("SIGNOFF_TEMP is not set and no --corner given, so the source cannot be referred to 290 K")
        temp_kelvin = float(temp) + 273.15
        blocks = [b for b in args.blocks.split(",") if b]
        figures, block_shares = [], {}
        for k in range(args.states):
            values = read_contributions(folder / f"noise_{k}.txt")
            figures.append(10 * math.log10(noise_factor(values[TOTAL], values[SOURCE], temp_kelvin)))
            for block, share in shares(values, blocks).items():
                block_shares[block] = block_shares.get(block, 0.0) + share / args.states
    except (DataError, ValueError) as error:
        sys.exit(f"noise: {error}")
    print_figure("nf_db", sum(figures) / len(figures))
    print_figure("nf_worst_state_db", max(figures))
    for block, share in sorted(block_shares.items()):
        print_figure(f"share_{block.lstrip('x')}_pct", share, 1)


if __name__ == "__main__":
    main()
