"""Test-mode phase recovery from the detector readings of three transients."""

import argparse
import cmath
import math
import pathlib
import sys

import numpy

from cupel.data import DataError, print_figure, read_columns, require_finite, run_folder
from cupel.states import wrap_deg
from cupel.tone import mean_value

SETTINGS = ("off", "i", "q")


class Unrecoverable(DataError):
    """Readings that are whole and finite but from which no phase follows."""


def readings(times, values, start, period, window, count):
    """Mean of each period's last `window` seconds, for `count` periods from `start`."""
    if window <= 0 or window > period:
        raise DataError("the reading window must lie inside one period")
    return [mean_value(times, values, start + (n + 1) * period - window, start + (n + 1) * period)
            for n in range(count)]


def window_changes(times, values, start, period, window, count):
    """Change from the first to the second half of each reading window, which shows what is still settling."""
    half = window / 2
    ends = [start + (n + 1) * period for n in range(count)]
    return [mean_value(times, values, end - half, end) - mean_value(times, values, end - window, end - half)
            for end in ends]


def cross_terms(off, ref_i, ref_q):
    """Each state's two cross terms, its own reading, and the two reference readings.

    Each list holds the zero-code reading, one reading per state and a last
    zero-code reading. Subtracting the zero-code and reference-off readings
    leaves x = 2 G Re(v r_i*) and y = 2 G Re(v r_q*); the off readings less
    their zero-code reading give m = G |v|^2.
    """
    lengths = {len(off), len(ref_i), len(ref_q)}
    if len(lengths) != 1 or lengths.pop() < 5:
        raise DataError("each setting needs a zero-code reading, three or more states and a last zero-code reading")
    for setting, values in zip(SETTINGS, (off, ref_i, ref_q)):
        require_finite(values, f"{setting} readings")
    power_i = ref_i[0] - off[0]
    power_q = ref_q[0] - off[0]
    if power_i <= 0 or power_q <= 0:
        raise Unrecoverable(f"reference-alone readings not above the off reading (I {power_i:g}, Q {power_q:g})")
    x, y, m = [], [], []
    for k in range(1, len(off) - 1):
        own = off[k] - off[0]
        if own <= 0:
            raise Unrecoverable(f"state reading {k} is not above the zero-code reading")
        x.append((ref_i[k] - ref_i[0]) - own)
        y.append((ref_q[k] - ref_q[0]) - own)
        m.append(own)
    return x, y, m, power_i, power_q


def normalised(x, y, m, power_i, power_q):
    """Cross terms over twice the root of the reference's and the state's own readings, and the bias slopes.

    For an ideal detector (a_k, b_k) = (cos t_k, sin t_k). A bias share e of the
    state's own reading moves a_k by e u_k and b_k by e w_k.
    """
    a = [xk / (2 * math.sqrt(power_i * mk)) for xk, mk in zip(x, m)]
    b = [yk / (2 * math.sqrt(power_q * mk)) for yk, mk in zip(y, m)]
    u = [math.sqrt(mk / power_i) / 2 for mk in m]
    w = [math.sqrt(mk / power_q) / 2 for mk in m]
    return a, b, u, w


def fit_circle(a, b, u, w, iterations=50):
    """Biases e_i, e_q and the radius that put every (a - e_i u, b - e_q w) on one circle.

    A least-squares start from the linearised circle, then Gauss-Newton on the
    distances to the circle.
    """
    if len(a) < 3:
        raise DataError("the bias fit needs three or more states")
    rows = [[2 * ak * uk, 2 * bk * wk, 1.0] for ak, bk, uk, wk in zip(a, b, u, w)]
    sums = [ak * ak + bk * bk for ak, bk in zip(a, b)]
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(sums), rcond=None)
    bias_i, bias_q = solution[0], solution[1]
    radius = math.sqrt(max(solution[2] + (bias_i * numpy.mean(u)) ** 2 + (bias_q * numpy.mean(w)) ** 2, 1e-12))
    for _ in range(iterations):
        dx = [ak - bias_i * uk for ak, uk in zip(a, u)]
        dy = [bk - bias_q * wk for bk, wk in zip(b, w)]
        dist = [math.hypot(px, py) for px, py in zip(dx, dy)]
        if min(dist) == 0:
            raise Unrecoverable("a state sits on the fitted centre")
        residual = numpy.array([d - radius for d in dist])
        jacobian = numpy.array([[-px * uk / d, -py * wk / d, -1.0]
                                for px, py, uk, wk, d in zip(dx, dy, u, w, dist)])
        step, *_ = numpy.linalg.lstsq(jacobian, -residual, rcond=None)
        bias_i, bias_q, radius = bias_i + step[0], bias_q + step[1], radius + step[2]
        if max(abs(v) for v in step) < 1e-14:
            break
    return float(bias_i), float(bias_q), float(radius)


def recover(off, ref_i, ref_q, fit=True):
    """Phases of the states in degrees relative to the first state, the two biases and the radius.

    Turning a reference tail on loads the output, so each cross term gains a
    share of the state's own reading (the bias), which atan2 alone would read
    as a phase. With fit the biases come out of a circle fit over the states;
    without it they are zero.
    """
    x, y, m, power_i, power_q = cross_terms(off, ref_i, ref_q)
    a, b, u, w = normalised(x, y, m, power_i, power_q)
    bias_i, bias_q, radius = fit_circle(a, b, u, w) if fit else (0.0, 0.0, 1.0)
    phases = []
    for k, (ak, bk, uk, wk) in enumerate(zip(a, b, u, w), start=1):
        px, py = ak - bias_i * uk, bk - bias_q * wk
        if px == 0 and py == 0:
            raise Unrecoverable(f"state reading {k} gives a zero vector")
        phases.append(math.atan2(py, px))
    require_finite([bias_i, bias_q, radius], "bias fit")
    return [wrap_deg(math.degrees(p - phases[0])) for p in phases], bias_i, bias_q, radius


def phase_rms(recovered, ac_phasors):
    """rms over the states after the first of the recovered less the AC phase, both relative to the first."""
    if len(recovered) != len(ac_phasors) or len(recovered) < 2:
        raise DataError("recovered and AC phases differ in count")
    require_finite(recovered, "recovered phases")
    require_finite(ac_phasors, "AC phasors")
    first = cmath.phase(ac_phasors[0])
    errors = [wrap_deg(r - math.degrees(cmath.phase(a) - first)) for r, a in zip(recovered[1:], ac_phasors[1:])]
    return math.sqrt(sum(e * e for e in errors) / len(errors)), errors


def drift_pct(settings, scale):
    """Largest change between the first and last zero-code readings, as a share of `scale`."""
    require_finite([scale], "drift scale")
    for values in settings:
        require_finite(values, "zero-code readings")
    return 100 * max(abs(values[-1] - values[0]) for values in settings) / scale


def settle_pct(series, changes):
    """Largest in-window change of any reading, as a share of that setting's largest reading above its zero code."""
    worst = 0.0
    for setting, values in series.items():
        require_finite(list(values) + list(changes[setting]), f"{setting} readings")
        scale = max(abs(value - values[0]) for value in values)
        if scale == 0:
            raise DataError(f"{setting}: every reading equals the zero-code one, so settling has no scale")
        worst = max(worst, max(abs(change) for change in changes[setting]) / scale)
    return 100 * worst


def reference_figures(states, zero_off, zero_i, zero_q):
    """Zero-code feedthrough and each reference, as shares of the mean state, and the angle from I to Q.

    The arguments are AC output phasors: the states with the reference off,
    then both codes at zero with the reference off, from I and from Q.
    """
    if not states:
        raise DataError("no state phasors")
    require_finite(list(states) + [zero_off, zero_i, zero_q], "AC phasors")
    scale = sum(abs(v) for v in states) / len(states)
    ref_i = zero_i - zero_off
    ref_q = zero_q - zero_off
    if scale == 0 or ref_i == 0 or ref_q == 0:
        raise DataError("a state or reference phasor is zero")
    return {
        "feedthrough_pct": 100 * abs(zero_off) / scale,
        "reference_i_share": abs(ref_i) / scale,
        "reference_q_share": abs(ref_q) / scale,
        "reference_quadrature_deg": math.degrees(cmath.phase(ref_q / ref_i)),
    }


def read_phasor(path):
    """The one complex point of an AC run: wrdata columns frequency, real, imaginary."""
    rows = read_columns(path, 3, min_rows=1)
    if len(rows) != 1:
        raise DataError(f"{path}: {len(rows)} points, expected one")
    return complex(rows[0][1], rows[0][2])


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
    """Every test-mode figure from a run folder, in print order.

    Where the readings give no phase, the recovered figures are left out and
    recovery_failed says why, so that their rows fail while the AC figures stand.

    The folder holds testmode_off.dat, testmode_i.dat and testmode_q.dat (time,
    detector output, time, reading index), testmode_ac_K.dat for each state and
    testmode_ac_zero_off.dat, _i.dat and _q.dat with both codes at zero.
    """
    folder = pathlib.Path(folder)
    count = states + 2
    series = {}
    changes = {}
    for setting in SETTINGS:
        rows = read_columns(folder / f"testmode_{setting}.dat", 4, min_rows=100)
        times = [r[0] for r in rows]
        values = [r[1] for r in rows]
        codes = [r[3] for r in rows]
        start = sequence_start(times, codes)
        check_steps(times, codes, start, period, count)
        series[setting] = readings(times, values, start, period, window, count)
        changes[setting] = window_changes(times, values, start, period, window, count)
    ac = [read_phasor(folder / f"testmode_ac_{k}.dat") for k in range(states)]
    zero = [read_phasor(folder / f"testmode_ac_zero_{setting}.dat") for setting in SETTINGS]

    result = {}
    try:
        result.update(recovered_figures(series, ac))
    except Unrecoverable as error:
        result["recovery_failed"] = str(error)
    reference = series["i"][0] - series["off"][0]
    if reference > 0:
        result["zero_settle_pct"] = 100 * max(abs(change[0]) for change in changes.values()) / reference
    result["settle_pct"] = settle_pct(series, changes)
    result.update(reference_figures(ac, *zero))
    return result


def recovered_figures(series, ac):
    """The recovered phases against the AC phases, the fit, and the zero-code drift."""
    recovered, bias_i, bias_q, radius = recover(series["off"], series["i"], series["q"])
    rms, errors = phase_rms(recovered, ac)
    unfitted = phase_rms(recover(series["off"], series["i"], series["q"], fit=False)[0], ac)[0]
    scale = series["i"][0] - series["off"][0]
    result = {"phase_rms_deg": rms}
    for k, error in enumerate(errors, start=1):
        result[f"phase_err_{k}_deg"] = error
    result["phase_rms_unfitted_deg"] = unfitted
    result["bias_i_pct"] = 100 * bias_i
    result["bias_q_pct"] = 100 * bias_q
    result["fit_radius"] = radius
    # A drift common to the three runs cancels from the cross terms and enters only
    # through each state's own reading, so the row's scale is the mean state reading;
    # the share of the I reference's own reading is printed beside it.
    own = [value - series["off"][0] for value in series["off"][1:-1]]
    state_scale = sum(own) / len(own)
    if state_scale <= 0:
        raise Unrecoverable("the states' own readings are not above the zero-code reading")
    result["zero_drift_pct"] = drift_pct(series.values(), state_scale)
    result["zero_drift_ref_pct"] = drift_pct(series.values(), scale)
    return result


def report(result):
    """Print each figure; a recovery that failed is printed as a comment, with its figures left out."""
    for name, value in result.items():
        if name == "recovery_failed":
            print(f"# recovery failed: {value}")
        else:
            print_figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--states", type=int, default=4)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        result = figures(run_folder(args.folder), args.states)
    except DataError as error:
        sys.exit(f"testmode: {error}")
    report(result)
    if "recovery_failed" in result:
        sys.exit(f"testmode: {result['recovery_failed']}")


if __name__ == "__main__":
    main()
