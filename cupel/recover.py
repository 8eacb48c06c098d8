"""Test-mode phase recovery from the detector readings of three transients."""

import argparse
import cmath
import math
import sys

from cupel.data import DataError, print_figure, read_columns, run_folder
from cupel.states import wrap_deg
from cupel.tone import mean_value

SETTINGS = ("off", "i", "q")


def readings(times, values, start, period, window, count):
    """Mean of each period's last `window` seconds, for `count` periods from `start`."""
    if window <= 0 or window > period:
        raise DataError("the reading window must lie inside one period")
    return [mean_value(times, values, start + (n + 1) * period - window, start + (n + 1) * period)
            for n in range(count)]


def recover(off, ref_i, ref_q):
    """Phases of the states, in degrees relative to the first state.

    Each list holds the zero-code reading, one reading per state and a last
    zero-code reading. Subtracting the zero-code and reference-off readings
    leaves 2 G Re(v r*) for each reference r, which the square root of the
    reference's own reading normalises.
    """
    lengths = {len(off), len(ref_i), len(ref_q)}
    if len(lengths) != 1 or lengths.pop() < 4:
        raise DataError("each setting needs a zero-code reading, two or more states and a last zero-code reading")
    power_i = ref_i[0] - off[0]
    power_q = ref_q[0] - off[0]
    if power_i <= 0 or power_q <= 0:
        raise DataError(f"reference-alone readings not above the off reading (I {power_i:g}, Q {power_q:g})")

    vectors = []
    for k in range(1, len(off) - 1):
        x = ((ref_i[k] - ref_i[0]) - (off[k] - off[0])) / math.sqrt(power_i)
        y = ((ref_q[k] - ref_q[0]) - (off[k] - off[0])) / math.sqrt(power_q)
        if x == 0 and y == 0:
            raise DataError(f"state reading {k} gives a zero vector")
        vectors.append(complex(x, y))
    first = cmath.phase(vectors[0])
    return [wrap_deg(math.degrees(cmath.phase(v) - first)) for v in vectors]


def phase_rms(recovered, ac_phasors):
    """rms over the states after the first of the recovered less the AC phase, both relative to the first."""
    if len(recovered) != len(ac_phasors) or len(recovered) < 2:
        raise DataError("recovered and AC phases differ in count")
    first = cmath.phase(ac_phasors[0])
    errors = [wrap_deg(r - math.degrees(cmath.phase(a) - first)) for r, a in zip(recovered[1:], ac_phasors[1:])]
    return math.sqrt(sum(e * e for e in errors) / len(errors)), errors


def drift_pct(settings, scale):
    """Largest change between the first and last zero-code readings, as a share of `scale`."""
    return 100 * max(abs(values[-1] - values[0]) for values in settings) / scale


def sequence_start(times, codes, idle=31):
    """Time at which the reading index first reads 0 after idling: the zero-code reading's period.

    The index may read 0 for a moment at the start, before the logic's outputs
    settle, so a 0 counts only once the idle code has been seen.
    """
    idled = False
    for t, code in zip(times, codes):
        if round(code) == idle:
            idled = True
        elif idled and round(code) == 0:
            return t
    raise DataError("the reading index never reads 0 after idling, so the sequence did not start")


def check_steps(times, codes, start, period, count):
    """The reading index in the middle of each period must be that period's number."""
    for n in range(count):
        middle = start + (n + 0.5) * period
        index = min(range(len(times)), key=lambda i: abs(times[i] - middle))
        if round(codes[index]) != n:
            raise DataError(f"reading index {codes[index]:g} in period {n}, so the sequence is out of step")


def figures(folder, states, period=2e-9, window=0.4e-9):
    """rms phase error, each state's error and the zero-code drift from a run folder.

    The folder holds testmode_off.dat, testmode_i.dat and testmode_q.dat (time,
    detector output, time, reading index) and testmode_ac_K.dat for each state.
    """
    count = states + 2
    series = {}
    for setting in SETTINGS:
        rows = read_columns(folder / f"testmode_{setting}.dat", 4, min_rows=100)
        times = [r[0] for r in rows]
        codes = [r[3] for r in rows]
        start = sequence_start(times, codes)
        check_steps(times, codes, start, period, count)
        series[setting] = readings(times, [r[1] for r in rows], start, period, window, count)
    ac = []
    for k in range(states):
        rows = read_columns(folder / f"testmode_ac_{k}.dat", 3, min_rows=1)
        ac.append(complex(rows[0][1], rows[0][2]))
    recovered = recover(series["off"], series["i"], series["q"])
    rms, errors = phase_rms(recovered, ac)
    return rms, errors, drift_pct(series.values(), series["i"][0] - series["off"][0])


def report(rms, errors, drift):
    print_figure("phase_rms_deg", rms)
    for k, error in enumerate(errors, start=1):
        print_figure(f"phase_err_{k}_deg", error)
    print_figure("zero_drift_pct", drift)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--states", type=int, default=4)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        result = figures(run_folder(args.folder), args.states)
    except DataError as error:
        sys.exit(f"testmode: {error}")
    report(*result)


if __name__ == "__main__":
    main()
