"""When a DAC code from cupel_ctrl reaches the level-shifter output and the DAC current.

A command bench: the logic's output stage is simulated first at the run's corner,
then the DAC path at each end of the supply range with its pins driven through
the kit port buffers at the stage's delay and edge.
"""

import argparse
import pathlib
import resource
import sys

import numpy

from cupel import ctrlstage, model, testmode
from cupel.data import DataError, print_figure, read_columns, run_folder

BODY = pathlib.Path(__file__).resolve().parent.parent / "benches" / "dacpath.sp"
SUPPLIES = (2.375, 2.625)
PERIOD = 2e-9
# a reading is the mean detector output over the last 0.4 ns of its period
WINDOW_OPENS = 1.6e-9
# the detector's filter at the limit of its time-constant row
DETECTOR_TAU = 100e-12
SETTLED_SHARE = 0.01
# levels before and after a code change are taken over this long
LEVEL_SPAN = 0.2e-9
# the I current shows across the bench's two 10 ohm output loads
LOAD_OHM = 10.0
PINS = ("i_mag2", "i_neg")
# wrdata columns: time and value for clk, each pin, each pin's shifter output, outp, outn
COLUMNS = 2 * (1 + 2 * len(PINS) + 2)


def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction, interpolated."""
    below = values < level
    if rising:
        found = numpy.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = numpy.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = times[found], times[found + 1]
    v0, v1 = values[found], values[found + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, values, level, start, stop):
    """First crossing of level in [start, stop) in either direction, and whether it rises."""
    best = None
    for rising in (True, False):
        for time in crossings(times, values, level, rising):
            if start <= time < stop and (best is None or time < best[0]):
                best = (time, rising)
    return best


def mean_over(times, values, start, stop):
    chosen = (times >= start) & (times <= stop)
    if numpy.count_nonzero(chosen) < 2:
        raise DataError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(numpy.mean(values[chosen]))


def settling(times, current, edge):
    """Half-step and settling times of the current after a clock edge, and its levels before and after.

    The levels are the means over LEVEL_SPAN before the edge and before the end of
    its period, the level a reading ends on, so that a bias drift slower than a
    period counts in neither. Settled means within SETTLED_SHARE of the step from
    the final level from then until the period's end.
    """
    stop = edge + PERIOD
    before = mean_over(times, current, edge - LEVEL_SPAN, edge)
    after = mean_over(times, current, stop - LEVEL_SPAN, stop)
    step = after - before
    if step == 0:
        raise DataError(f"no DAC step after the edge at {edge:g} s")
    half = first_after(times, current, before + step / 2, edge, stop)
    if half is None:
        raise DataError(f"the DAC current never crosses half its step after {edge:g} s")
    chosen = (times >= edge) & (times <= stop)
    outside = numpy.nonzero(chosen & (numpy.abs(current - after) > SETTLED_SHARE * abs(step)))[0]
    settled = edge if outside.size == 0 else float(times[min(outside[-1] + 1, times.size - 1)])
    return half[0], settled, before, after


def filtered(times, values, tau=DETECTOR_TAU):
    """values through a first-order low-pass of time constant tau."""
    out = numpy.empty_like(values)
    out[0] = values[0]
    weights = 1 - numpy.exp(-numpy.diff(times) / tau)
    for index, weight in enumerate(weights, start=1):
        out[index] = out[index - 1] + weight * (values[index] - out[index - 1])
    return out


def window_error(times, seen, edge, before, after):
    """Mean of the filtered current over the reading window, off its final level, as a share of the step."""
    window = mean_over(times, seen, edge + WINDOW_OPENS, edge + PERIOD)
    return abs(window - after) / abs(after - before)


def midpoint(values):
    return (float(values.min()) + float(values.max())) / 2


def measure(times, clk, pins, shifted, outp, outn):
    """One record per clock edge whose period holds a code change of one pin.

    pins and shifted map each pin's name to its waveform and its level shifter's
    output. Times in the records are from the clock edge, in seconds.
    """
    current = (outn - outp) / LOAD_OHM
    seen = filtered(times, current)
    edges = [edge for edge in crossings(times, clk, midpoint(clk), True) if edge - LEVEL_SPAN >= times[0]]
    records = []
    for edge in edges:
        if edge + PERIOD > times[-1]:
            continue
        moved = []
        for name, values in pins.items():
            found = first_after(times, values, midpoint(values), edge, edge + PERIOD)
            if found is not None:
                moved.append((name, found))
        if not moved:
            continue
        if len(moved) > 1:
            raise DataError(f"{len(moved)} pins change after the edge at {edge:g} s, expected one")
        name, (pin_time, rising) = moved[0]
        output = shifted[name]
        shifter = first_after(times, output, midpoint(output), edge, edge + PERIOD)
        if shifter is None or shifter[1] != rising:
            raise DataError(f"{name}'s level shifter does not follow its pin after {edge:g} s")
        half, settled, before, after = settling(times, current, edge)
        records.append({"pin": name, "rising": rising, "pin_s": pin_time - edge, "shifter_s": shifter[0] - edge,
                        "half_s": half - edge, "settled_s": settled - edge, "step_a": after - before,
                        "window_error": window_error(times, seen, edge, before, after)})
    if not records:
        raise DataError("no code change follows a clock edge")
    return records


def load(path):
    rows = numpy.array(read_columns(path, COLUMNS, min_rows=100))
    times = rows[:, 0]
    for column in range(2, COLUMNS, 2):
        if not numpy.array_equal(rows[:, column], times):
            raise DataError(f"{path}: the time columns differ")
    if numpy.any(numpy.diff(times) <= 0):
        raise DataError(f"{path}: time does not increase")
    values = rows[:, 1::2]
    clk = values[:, 0]
    pins = {name: values[:, 1 + k] for k, name in enumerate(PINS)}
    shifted = {name: values[:, 1 + len(PINS) + k] for k, name in enumerate(PINS)}
    return times, clk, pins, shifted, values[:, -2], values[:, -1]


def report(records):
    for record in records:
        print(f"# vcc {record['vcc']:g} V, {record['pin']} {'rising' if record['rising'] else 'falling'}: "
              f"pin {record['pin_s'] * 1e9:.3f} ns, "
              f"shifter {record['shifter_s'] * 1e9:.3f} ns, DAC half {record['half_s'] * 1e9:.3f} ns, "
              f"settled {record['settled_s'] * 1e9:.3f} ns, step {record['step_a'] * 1e3:+.2f} mA, "
              f"left in the reading window {record['window_error'] * 100:.2f} %")
    settled = max(record["settled_s"] for record in records)
    print_figure("pin_arrival_ns", max(record["pin_s"] for record in records) * 1e9, 3)
    print_figure("shifter_arrival_ns", max(record["shifter_s"] for record in records) * 1e9, 3)
    print_figure("dac_settle_ns", settled * 1e9, 3)
    print_figure("window_margin_ns", (WINDOW_OPENS - settled) * 1e9, 3)
    print_figure("window_error_pct", max(record["window_error"] for record in records) * 100, 3)


def simulate(folder, header, netlist, stdcells):
    """The output stage, then the path at each supply; the stage and every edge's record."""
    stage = ctrlstage.run(folder, header, netlist, stdcells)
    title, rest = testmode.inline(BODY.read_text()).split("\n", 1)
    records, rise = [], 0.0
    for supply in SUPPLIES:
        name = f"dacpath_{supply:g}"
        deck = (f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n"
                f"{ctrlstage.params(stage)}\n.param vccval={supply:g}\n{rest}\n")
        if deck.count("{output}") != 1:
            raise DataError(f"{BODY.name}: expected one '{{output}}'")
        testmode.simulate(folder, name, deck.replace("{output}", f"{name}.dat"))
        rise = max(rise, model.echoed(folder / f"{name}.log", "thermal_rise_max_k"))
        for record in measure(*load(folder / f"{name}.dat")):
            records.append({"vcc": supply, **record})
    return stage, records, rise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="a run folder to read again instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            folder = run_folder(args.folder)
            report([{"vcc": supply, **record} for supply in SUPPLIES
                    for record in measure(*load(folder / f"dacpath_{supply:g}.dat"))])
            return
        try:
            paths = testmode.signoff_paths()
        except KeyError as missing:
            raise DataError(f"{missing} is not set") from None
        stage, records, rise = simulate(*paths)
        print(ctrlstage.describe(stage))
        print("# thermal: static electrothermal point of the operating point, at each supply")
        print_figure("thermal_rise_max_k", rise)
        report(records)
    except DataError as error:
        sys.exit(f"dacpath: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("ngspice_cpu_s", usage.ru_utime + usage.ru_stime, unit_digits=1)


if __name__ == "__main__":
    main()
