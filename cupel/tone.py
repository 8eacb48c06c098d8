"""Complex amplitude of a known tone in a stretch of transient output."""

import math

import numpy

from cupel.data import DataError

SLACK_S = 1e-15


def phasor(times, values, frequency, start, stop, residual=False):
    """Least-squares fit of a cos(wt) - b sin(wt) + c over [start, stop]; returns a + jb.

    With residual, also returns the rms of what the fit leaves, as a share of
    the tone's rms, which shows any other tone or oscillation in the window.

    The window must hold at least four whole periods, so that a missing or
    short waveform is refused rather than fitted.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise DataError("time and value columns differ in length")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise DataError("NaN or infinite value in the waveform")
    if stop <= start:
        raise DataError(f"empty window {start:g} to {stop:g} s")
    chosen = (times >= start) & (times <= stop)
    if times.size == 0 or times[0] > start + SLACK_S or times[-1] < stop - SLACK_S:
        raise DataError(f"the waveform does not cover {start:g} to {stop:g} s")
    if (stop - start) * frequency < 4:
        raise DataError("window shorter than four periods of the tone")
    per_period = numpy.count_nonzero(chosen) / ((stop - start) * frequency)
    if per_period < 8:
        raise DataError(f"only {per_period:.1f} points a period in the window")

    omega = 2 * math.pi * frequency
    t = times[chosen]
    basis = numpy.column_stack([numpy.cos(omega * t), -numpy.sin(omega * t), numpy.ones_like(t)])
    solution, *_ = numpy.linalg.lstsq(basis, values[chosen], rcond=None)
    tone = complex(solution[0], solution[1])
    if not residual:
        return tone
    if tone == 0:
        raise DataError("no tone in the window")
    left = values[chosen] - basis @ solution
    return tone, float(numpy.sqrt(numpy.mean(left ** 2)) / (abs(tone) / math.sqrt(2)))


def mean_value(times, values, start, stop):
    """Time-weighted mean over [start, stop], by the trapezoid rule on the points inside."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise DataError("NaN or infinite value in the waveform")
    if times.size < 2 or times[0] > start + SLACK_S or times[-1] < stop - SLACK_S or stop <= start:
        raise DataError(f"the waveform does not cover {start:g} to {stop:g} s")
    grid = numpy.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    samples = numpy.interp(grid, times, values)
    area = numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(grid)) / 2
    return float(area / (stop - start))
