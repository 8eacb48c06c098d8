"""Static electrothermal point of a deck's HBTs: each npn13G2's dtemp from its own dissipation.

ngspice shares selft between npn13G2 instances, so every HBT runs with selft=0 and
is heated by its dtemp instead. The deck lists its expanded netlist, this module
writes an ngspice script that alternates an operating point with dtemp = P rth for
every HBT until no dtemp moves by more than the tolerance, and the deck sources it.
Called again after a reset, the script starts from the last point's dtemps.
"""

import argparse
import json
import math
import pathlib
import re
import sys

from cupel import codetable
from cupel.data import DataError, read_columns

TOLERANCE_K = 0.2
PASSES = 10
FAILED_EXIT = 7

# The kit's npn13G2 card: rth = 3.26e3 (4/Nx)^0.9 K/W once selft=1, and cth =
# 1.6e-12 (Nx/4)^0.95 J/K whatever selft is. A selft=0 card keeps rth at 0, so Nx
# is read back from cth. VBIC divides rth by the instance's area (the mismatch draw).
RTH_NX4 = 3.26e3
CTH_NX4 = 1.6e-12
RTH_EXPONENT = 0.9
CTH_EXPONENT = 0.95
HBT_MODEL = re.compile(r":npn13g2_nx_vbic$", re.I)

LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"


class Device:
    def __init__(self, name, model, area, multiplier, emitter=None):
        self.name = name
        self.emitter = emitter
        self.model = model
        self.area = area
        self.multiplier = multiplier
        self.rth = None
        self.tau = None
        self.kit_rth = None


def parameter(text, name, default=None):
    match = re.search(rf"(?:^|\s){name}=\s*{NUMBER}(?=\s|$)", text, re.I)
    if match:
        return float(match.group(1))
    if default is None:
        raise DataError(f"no {name}= in: {text[:80]}")
    return default


def devices(listing):
    """The bipolar devices of an expanded ngspice listing, with each one's thermal resistance in K/W."""
    found = []
    cth, kit_rth = {}, {}
    for raw in listing.splitlines():
        match = LINE.match(raw)
        if not match:
            continue
        text = match.group(1).strip()
        fields = text.split()
        if not fields:
            continue
        if fields[0].lower() == ".model" and len(fields) > 2 and HBT_MODEL.search(fields[1]):
            cth[fields[1].lower()] = parameter(text, "cth")
            kit_rth[fields[1].lower()] = parameter(text, "rth")
        elif fields[0][0] in "qQ":
            models = [field for field in fields[1:] if "=" not in field and ":" in field]
            if len(models) != 1:
                raise DataError(f"no model on bipolar line: {text[:80]}")
            found.append(Device(fields[0].lower(), models[0].lower(),
                                parameter(text, "area", 1.0), parameter(text, "m", 1.0),
                                fields[3].lower() if len(fields) > 3 else None))
    if not found:
        raise DataError("no bipolar devices in the listing")
    heated = {name for name, value in kit_rth.items() if value > 0}
    if heated and len(heated) != len(kit_rth):
        raise DataError(f"{len(heated)} of {len(kit_rth)} HBT cards have selft=1, which ngspice would share among all")
    for device in found:
        if device.model not in cth:
            raise DataError(f"{device.name}: model {device.model} is not an npn13G2 card in the listing")
        if cth[device.model] <= 0 or device.area <= 0 or device.multiplier <= 0:
            raise DataError(f"{device.name}: cth, area and m must be positive")
        device.kit_rth = kit_rth[device.model]
        ratio = cth[device.model] / CTH_NX4
        # each of m copies carries 1/m of the device's power
        device.rth = RTH_NX4 * ratio ** (-RTH_EXPONENT / CTH_EXPONENT) / device.area / device.multiplier
        # VBIC scales cth by the area as it scales rth down, so tau is the card's
        device.tau = RTH_NX4 * ratio ** (-RTH_EXPONENT / CTH_EXPONENT) * cth[device.model]
    return found


def kit_heated(found):
    """True where every card has the kit's own self-heating (selft=1), which needs no dtemp."""
    return all(device.kit_rth > 0 for device in found)


def kit_script(found, analysis=False):
    """ngspice commands for a netlist that heats itself: the analysis alone, and zero dtemps reported."""
    lines = [
        "*ng_script",
        "* the kit's own self-heating (selft=1) on every HBT, written by cupel.thermal",
        "setplot const",
        f"let thermal_dt = vector({len(found)})*0",
        "let thermal_passes_max = 0",
        "let thermal_rise_max = 0",
        "echo \"# thermal: the kit's self-heating, selft=1 on every HBT\"",
    ]
    lines += ["$thermal_analysis"] if analysis else ["op"]
    return "\n".join(lines) + "\n"


def script(found, analysis=False, tolerance=TOLERANCE_K, passes=PASSES):
    """ngspice commands for the static electrothermal point of these devices.

    With analysis set, the deck's variable thermal_analysis holds its analysis as
    a list of words, whose own operating point serves as every pass after the
    first. A deck whose dtemps are nearly right from the point before then pays one
    operating point more than without self-heating, not two.
    """
    count = len(found)
    apply = []
    for index, device in enumerate(found):
        apply.append(f"let thermal_one = thermal_dt[{index}]")
        apply.append(f"alter @{device.name}[dtemp] = $&thermal_one")
    read = []
    for index, device in enumerate(found):
        read.append(f"let thermal_p[{index}] = @{device.name}[p]")
        read.append(f"let thermal_ic[{index}] = @{device.name}[ic]")
    rth = " ".join(f"{device.rth:.6g}" for device in found)
    if analysis:
        # the first pass is an operating point unless a prediction set the dtemps
        solve = ["if thermal_pass eq 0 and thermal_predicted eq 0", "  op", "  setplot const", "  let thermal_ran = 0",
                 "else", "  $thermal_analysis", "  set thermal_plot = $curplot", "  setplot const",
                 "  let thermal_ran = 1", "end"]
        finish = ["if thermal_ran eq 0", *("  " + line for line in apply), "  $thermal_analysis",
                  "  set thermal_plot = $curplot", "end",
                  "let thermal_predicted = 0",
                  "setplot new",
                  *(f"let last_{name} = const.thermal_{name}" for name in ("dt", "p", "ic")),
                  *(f"wrdata thermal_last_{name}.txt last_{name}" for name in ("dt", "p", "ic")),
                  "setplot $thermal_plot"]
    else:
        solve = ["op", "set thermal_plot = $curplot"]
        finish = [*apply, "setplot $thermal_plot"]
    lines = [
        "*ng_script",
        f"* static electrothermal point of {count} HBTs, written by cupel.thermal",
        "setplot const",
        "if $?thermal_started",
        "else",
        "  set thermal_started",
        f"  let thermal_dt = vector({count})*0",
        f"  let thermal_p = vector({count})*0",
        f"  let thermal_ic = vector({count})*0",
        "  let thermal_predicted = 0",
        f"  compose thermal_rth values {rth}",
        "  let thermal_passes_max = 0",
        "  let thermal_rise_max = 0",
        "end",
        "let thermal_pass = 0",
        "let thermal_moved = 1e9",
        f"while thermal_moved gt {tolerance:g}",
        f"  if thermal_pass ge {passes}",
        f"    echo \"thermal: no static electrothermal point after {passes} passes, last move $&thermal_moved K\"",
        f"    quit {FAILED_EXIT}",
        "  end",
        *("  " + line for line in apply),
        *("  " + line for line in solve),
        "  setplot const",
        *("  " + line for line in read),
        "  let thermal_new = thermal_p*thermal_rth",
        "  let thermal_moved = vecmax(abs(thermal_new - thermal_dt))",
        "  let thermal_dt = thermal_new",
        "  let thermal_pass = thermal_pass + 1",
        "end",
        "let thermal_rise = vecmax(thermal_dt)",
        "if thermal_pass gt thermal_passes_max",
        "  let thermal_passes_max = thermal_pass",
        "end",
        "if thermal_rise gt thermal_rise_max",
        "  let thermal_rise_max = thermal_rise",
        "end",
        "echo \"# thermal: static electrothermal point, $&thermal_pass passes, hottest HBT $&thermal_rise K\"",
        *finish,
        "",
    ]
    return "\n".join(lines)


def apply_script(found):
    """ngspice commands that set every HBT's dtemp from the vector thermal_dt as it stands."""
    lines = ["*ng_script", "* every HBT's dtemp from thermal_dt, written by cupel.thermal"]
    for index, device in enumerate(found):
        lines.append(f"let thermal_one = const.thermal_dt[{index}]")
        lines.append(f"alter @{device.name}[dtemp] = $&thermal_one")
    return "\n".join(lines) + "\n"


def point(found, rises):
    """ngspice commands that set each device's dtemp to a point found before, for a transient."""
    if len(rises) != len(found):
        raise DataError(f"{len(rises)} temperature rises for {len(found)} HBTs")
    lines = ["*ng_script", "* static electrothermal point of the operating point, written by cupel.thermal"]
    lines += [f"alter @{device.name}[dtemp] = {rise:.6g}" for device, rise in zip(found, rises)]
    return "\n".join(lines) + "\n"


def tail(found, rises, delay, within=".xvm."):
    """The largest rise of the devices whose names hold `within` still to come `delay` seconds after a step.

    A modulator device's dissipation steps with its code between none and the most
    it takes at any point, so the hottest such device bounds the step.
    """
    chosen = [(device, rise) for device, rise in zip(found, rises) if within in device.name]
    if not chosen:
        raise DataError(f"no HBT whose name holds {within!r}")
    return max(rise * math.exp(-delay / device.tau) for device, rise in chosen)


# the modulator's pairs by emitter node: signal pairs A and B and the dump, each axis
PAIRS = {"eia": ("i", "a"), "eib": ("i", "b"), "eid": ("i", "dump"),
         "eqa": ("q", "a"), "eqb": ("q", "b"), "eqd": ("q", "dump")}
WEIGHTS = re.compile(r"\bwgt2=(\S+)\s+wgt1=(\S+)\s+wgt0=(\S+)")
VMCORE = pathlib.Path(__file__).resolve().parent.parent / "cells" / "vmcore.sp"
IDLE_A = 1e-6


def dac_weights(text):
    """The three bit weights of the modulator's DAC, from its subcircuit's defaults."""
    match = WEIGHTS.search(text)
    if not match:
        raise DataError("no wgt2= wgt1= wgt0= defaults in the modulator's subcircuit")
    try:
        return tuple(float(value) for value in match.groups())
    except ValueError:
        raise DataError(f"DAC weights are not numbers: {match.group(0)}") from None


def pair_share(code, pair, weights):
    """A pair's share of its axis's current, in DAC units, at a signed code."""
    magnitude = abs(code)
    signal = sum(weight for bit, weight in zip((4, 2, 1), weights) if magnitude & bit)
    if pair == "dump":
        return sum(weights) - signal
    if pair == "a":
        return signal if code > 0 else 0.0
    return signal if code < 0 else 0.0


def predict(found, last_dt, last_p, last_ic, codes, weights):
    """Each modulator device's dtemp at new codes, from the point before.

    The DAC sets each pair's current, so a device's new current is its pair's share
    of the axis's current over the pair's devices, and its Vce is the one it had,
    or its axis's mean where it carried none. Returns {index: dtemp}.
    """
    if not len(found) == len(last_dt) == len(last_p) == len(last_ic):
        raise DataError("the point before has another number of HBTs")
    groups = {}
    for index, device in enumerate(found):
        node = (device.emitter or "").rsplit(".", 1)[-1]
        if node in PAIRS:
            groups.setdefault(PAIRS[node], []).append(index)
    if len(groups) != len(PAIRS):
        raise DataError(f"modulator pairs found: {sorted(groups)}, expected all six")

    code_of = {"i": codes[0], "q": codes[1]}
    total = sum(weights)
    prediction = {}
    for axis in ("i", "q"):
        members = [index for (group_axis, _), indices in groups.items() if group_axis == axis for index in indices]
        unit = sum(last_ic[index] for index in members) / total
        carrying = [last_p[index] / last_ic[index] for index in members if last_ic[index] > IDLE_A]
        if unit <= 0 or not carrying:
            raise DataError(f"axis {axis} carried no current at the point before")
        vce_mean = sum(carrying) / len(carrying)
        for (group_axis, pair), indices in groups.items():
            if group_axis != axis:
                continue
            current = unit * pair_share(code_of[axis], pair, weights) / len(indices)
            for index in indices:
                vce = last_p[index] / last_ic[index] if last_ic[index] > IDLE_A else vce_mean
                prediction[index] = current * vce * found[index].rth
    return prediction


def prediction_script(prediction):
    lines = ["*ng_script", "* dtemps predicted from the codes, written by cupel.thermal", "setplot const"]
    lines += [f"let thermal_dt[{index}] = {rise:.6g}" for index, rise in sorted(prediction.items())]
    lines.append(f"let thermal_predicted = {1 if prediction else 0}")
    return "\n".join(lines) + "\n"


def last_point(folder):
    """dtemp, power and collector current of every HBT at the point before, or None before the first."""
    files = [folder / f"thermal_last_{name}.txt" for name in ("dt", "p", "ic")]
    if not any(path.exists() for path in files):
        return None
    return [[row[1] for row in read_columns(path, 2)] for path in files]


def dump_devices(found):
    """The devices as JSON, so that the predictions of a state loop need not read the listing again."""
    return json.dumps([vars(device) for device in found])


def load_devices(text):
    try:
        records = json.loads(text)
        found = []
        for record in records:
            device = Device(record["name"], record["model"], record["area"], record["multiplier"], record["emitter"])
            device.rth, device.tau, device.kit_rth = record["rth"], record["tau"], record["kit_rth"]
            found.append(device)
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"device cache: {error}") from None
    if not found:
        raise DataError("device cache: no devices")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("listing", help="output of ngspice's 'listing expand'")
    parser.add_argument("script", help="ngspice script to write")
    parser.add_argument("--analysis", action="store_true",
                        help="end the passes with the analysis in the deck's variable thermal_analysis")
    codes = parser.add_mutually_exclusive_group()
    codes.add_argument("--state", type=int, help="write the dtemps predicted at this state's codes instead")
    codes.add_argument("--codes", type=int, nargs=2, metavar=("I", "Q"), help="the same at these signed codes")
    args = parser.parse_args(argv)
    try:
        cache = pathlib.Path(args.listing).with_suffix(".json")
        if (args.state is not None or args.codes) and cache.is_file():
            found = load_devices(cache.read_text())
        else:
            found = devices(pathlib.Path(args.listing).read_text())
            cache.write_text(dump_devices(found))
        if args.state is not None or args.codes:
            point = last_point(pathlib.Path(args.listing).resolve().parent)
            prediction = {}
            if point and not kit_heated(found):
                pair = tuple(args.codes) if args.codes else codetable.parse(codetable.RTL.read_text())[args.state]
                prediction = predict(found, *point, pair, dac_weights(VMCORE.read_text()))
            pathlib.Path(args.script).write_text(prediction_script(prediction))
            return
    except (OSError, IndexError, DataError, codetable.TableError) as error:
        sys.exit(f"thermal: {error}")
    if kit_heated(found):
        pathlib.Path(args.script).write_text(kit_script(found, args.analysis))
        print(f"# thermal: {len(found)} HBTs with the kit's self-heating")
        return
    pathlib.Path(args.script).write_text(script(found, args.analysis))
    pathlib.Path(args.script).with_name("thermal_apply.ng").write_text(apply_script(found))
    hottest = max(found, key=lambda device: device.rth)
    print(f"# thermal: {len(found)} HBTs, rth {min(d.rth for d in found):.4g} to {hottest.rth:.4g} K/W")


if __name__ == "__main__":
    main()
