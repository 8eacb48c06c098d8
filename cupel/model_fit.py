"""Fits of the Verilog-A model's parameters to block simulations."""

import math

import numpy

from cupel.data import DataError

CENTRE_HZ = 94e9
SOURCE_OHM = 50.0


def _complex_array(values, name):
    array = numpy.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size == 0:
        raise DataError(f"{name}: no points")
    if not numpy.all(numpy.isfinite(array)):
        raise DataError(f"{name}: NaN or infinite value")
    return array


def _normalised(freqs):
    freqs = numpy.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 3 or not numpy.all(numpy.isfinite(freqs)) or numpy.any(freqs <= 0):
        raise DataError("a fit needs three or more positive frequencies")
    if numpy.any(numpy.diff(freqs) <= 0):
        raise DataError("frequencies must rise")
    return 1j * freqs / CENTRE_HZ


def evaluate(denominator, numerator, freqs):
    """N(p) / D(p) at p = j f / 94 GHz, with D = 1 + a1 p + a2 p^2 ... and N = b0 + b1 p ..."""
    p = _normalised(freqs)
    den = 1 + sum(a * p ** (m + 1) for m, a in enumerate(denominator))
    num = sum(b * p ** n for n, b in enumerate(numerator))
    return num / den


def fit_rational(freqs, responses, numerator_order, denominator_order=2, iterations=6, anchor=30.0):
    """Real coefficients of N_r(p) / D(p) for each response, with one denominator shared by all.

    Levy's linearised least squares, then Sanathanan-Koerner reweighting by the
    last denominator. The point at 94 GHz weighs `anchor` times the others, because
    the model's main figure is taken there. Returns (denominator [a1, a2, ...],
    [numerator [b0, b1, ...] each]). The denominator must be stable, because the
    model realises it in transient.
    """
    p = _normalised(freqs)
    data = [_complex_array(response, f"response {r}") for r, response in enumerate(responses)]
    if not data:
        raise DataError("no responses to fit")
    if any(response.size != p.size for response in data):
        raise DataError("a response and the frequencies differ in length")
    unknowns_per = numerator_order + 1
    if 2 * p.size < denominator_order + unknowns_per:
        raise DataError("too few frequencies for the fit's order")

    count = len(data)
    columns = denominator_order + count * unknowns_per
    emphasis = numpy.where(numpy.abs(p.imag - 1) < 1e-9, anchor, 1.0)
    weight = emphasis.copy()
    for _ in range(iterations):
        blocks, targets = [], []
        for r, response in enumerate(data):
            rows = numpy.zeros((p.size, columns), dtype=complex)
            for m in range(denominator_order):
                rows[:, m] = -response * p ** (m + 1)
            for n in range(unknowns_per):
                rows[:, denominator_order + r * unknowns_per + n] = p ** n
            rows *= weight[:, None]
            target = response * weight
            blocks += [rows.real, rows.imag]
            targets += [target.real, target.imag]
        matrix = numpy.vstack(blocks)
        vector = numpy.concatenate(targets)
        scale = numpy.linalg.norm(matrix, axis=0)
        scale[scale == 0] = 1
        solution, *_ = numpy.linalg.lstsq(matrix / scale, vector, rcond=None)
        solution = solution / scale
        denominator = solution[:denominator_order]
        weight = emphasis / numpy.abs(1 + sum(a * p ** (m + 1) for m, a in enumerate(denominator)))
    numerators = [list(solution[denominator_order + r * unknowns_per:denominator_order + (r + 1) * unknowns_per])
                  for r in range(count)]
    denominator = list(denominator)
    if not all(math.isfinite(value) for value in denominator + sum(numerators, [])):
        raise DataError("the fit gave a NaN or infinite coefficient")
    if not stable(denominator):
        raise DataError(f"fitted denominator {denominator} has a pole in the right half plane")
    return denominator, numerators


def stable(denominator):
    """Every root of 1 + a1 p + a2 p^2 ... in the left half plane."""
    coefficients = [1.0] + list(denominator)
    while len(coefficients) > 1 and coefficients[-1] == 0:
        coefficients.pop()
    if len(coefficients) == 1:
        return True
    roots = numpy.roots(coefficients[::-1])
    return bool(numpy.all(roots.real < 0))


def worst_error_pct(denominator, numerators, freqs, responses):
    """Largest fit error over all points, as a share of the largest magnitude of any response."""
    responses = [numpy.asarray(response, dtype=complex) for response in responses]
    scale = max(float(numpy.max(numpy.abs(response))) for response in responses)
    if scale == 0:
        raise DataError("every response is zero")
    worst = max(float(numpy.max(numpy.abs(evaluate(denominator, numerator, freqs) - response)))
                for numerator, response in zip(numerators, responses))
    return 100 * worst / scale


def input_impedance(freqs, s11):
    """Series R, L and C of the 50 ohm input from its reflection over the band.

    A fitted L or 1/C below zero is held at zero and the other refitted, because
    the model cannot realise it.
    """
    freqs = numpy.asarray(freqs, dtype=float)
    s11 = _complex_array(s11, "S11")
    _normalised(freqs)
    if s11.size != freqs.size:
        raise DataError("S11 and the frequencies differ in length")
    if numpy.any(numpy.abs(s11) >= 1):
        raise DataError("input reflection of 1 or more, so the input is not passive")
    impedance = SOURCE_OHM * (1 + s11) / (1 - s11)
    omega = 2 * math.pi * freqs
    resistance = float(numpy.mean(impedance.real))
    centre = 2 * math.pi * CENTRE_HZ
    matrix = numpy.column_stack((omega / centre, -centre / omega))
    (reactance_l, reactance_c), *_ = numpy.linalg.lstsq(matrix, impedance.imag, rcond=None)
    inductance, elastance = reactance_l / centre, reactance_c * centre
    if inductance < 0:
        inductance = 0.0
        elastance = float(numpy.mean(-impedance.imag * omega))
    if elastance <= 0:
        elastance = 0.0
        inductance = max(0.0, float(numpy.mean(impedance.imag / omega)))
    capacitance = 1.0 if elastance == 0 else 1 / elastance
    return resistance, float(inductance), float(capacitance)


def window(times, values, start, stop):
    """The values whose times lie in [start, stop], at least 10 of them."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    inside = (times >= start) & (times <= stop)
    if numpy.count_nonzero(inside) < 10:
        raise DataError(f"fewer than 10 points from {start:g} to {stop:g} s")
    return values[inside]


def window_mean(times, values, start, stop):
    return float(numpy.mean(window(times, values, start, stop)))


def window_peak(times, values, start, stop):
    """Half the peak-to-peak of a tone over a window."""
    return float(numpy.ptp(window(times, values, start, stop)) / 2)


def detector(times, reading, pins, windows):
    """Square-law gain and offset from three windows: no tone, a tone and twice its amplitude.

    The detector reads kdet * mean((outp - outn)^2) plus its offset, and a tone of
    peak A has a mean square of A^2 / 2. The gain is the least-squares slope over the
    two tone windows. Returns (kdet in 1/V, offset in V, square-law error in percent).
    """
    if len(windows) != 3:
        raise DataError("the detector fit needs three windows")
    levels = [window_peak(times, pins, *window) for window in windows]
    readings = [window_mean(times, reading, *window) for window in windows]
    offset = readings[0]
    squares = [level ** 2 / 2 for level in levels[1:]]
    rises = [value - offset for value in readings[1:]]
    if min(squares) <= 0:
        raise DataError("no tone at the detector pins")
    gain = sum(s * r for s, r in zip(squares, rises)) / sum(s * s for s in squares)
    if gain <= 0 or not math.isfinite(gain):
        raise DataError(f"detector gain {gain:g} is not positive")
    law = 100 * abs((rises[1] / squares[1]) / (rises[0] / squares[0]) - 1)
    return gain, offset, law


def knee(volts, currents):
    """Knee and full-scale current of i = full * tanh(v / knee) fitted to a DC transfer.

    A grid over 5 mV to 1 V, then a finer grid around its best point; the full-scale
    current is the least-squares value at each knee.
    """
    volts = numpy.asarray(volts, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if volts.size < 5 or volts.size != currents.size:
        raise DataError("a DC transfer needs five or more points, a current for each voltage")
    if not (numpy.all(numpy.isfinite(volts)) and numpy.all(numpy.isfinite(currents))):
        raise DataError("NaN or infinite value in the DC transfer")
    if volts.min() >= 0 or volts.max() <= 0:
        raise DataError("the DC transfer must span both signs of the input")

    def best(knees):
        results = []
        for value in knees:
            shape = numpy.tanh(volts / value)
            full = float(shape @ currents / (shape @ shape))
            results.append((float(numpy.sum((currents - full * shape) ** 2)), float(value), full))
        return min(results)

    _, coarse, _ = best(numpy.geomspace(5e-3, 1.0, 200))
    residual, value, full = best(numpy.linspace(coarse * 0.97, coarse * 1.03, 121))
    if full <= 0:
        raise DataError(f"full-scale current {full:g} A is not positive, so the transfer's sign is wrong")
    if math.sqrt(residual / volts.size) > 0.05 * full:
        raise DataError("the DC transfer is not tanh-like within 5 percent of full scale")
    return value, full
