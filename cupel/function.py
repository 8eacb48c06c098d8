"""Whole-circuit transient: counts the states whose 94 GHz output is right."""

import argparse
import cmath
import math
import sys

from cupel.data import DataError, print_figure, read_columns, run_folder
from cupel.states import STATES, STEP_DEG, wrap_deg
from cupel.tone import phasor

PHASE_TOLERANCE_DEG = STEP_DEG / 2
AMPLITUDE_TOLERANCE_DB = 3.0


def state_phasors(times, values, frequency, start, period, window):
    """One phasor per state, fitted over the last `window` seconds of its period,
    and the largest share of the output that the fitted tone does not explain."""
    result, residuals = [], []
    for k in range(STATES):
        stop = start + (k + 1) * period
        tone, left = phasor(times, values, frequency, stop - window, stop, residual=True)
        result.append(tone)
        residuals.append(left)
    return result, max(residuals)


def judge(phasors):
    """Phase error and amplitude deviation of each state, and how many pass."""
    if len(phasors) != STATES or any(p == 0 for p in phasors):
        raise DataError("need 16 nonzero state phasors")
    decibels = [20 * math.log10(abs(p)) for p in phasors]
    mean = sum(decibels) / STATES
    reference = cmath.phase(phasors[0])
    phase_errors = [wrap_deg(math.degrees(cmath.phase(p) - reference) - k * STEP_DEG)
                    for k, p in enumerate(phasors)]
    deviations = [d - mean for d in decibels]
    passed = sum(1 for e, d in zip(phase_errors, deviations)
                 if abs(e) <= PHASE_TOLERANCE_DEG and abs(d) <= AMPLITUDE_TOLERANCE_DB)
    return passed, phase_errors, deviations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, required=True, help="start of state 0's period, s")
    parser.add_argument("--period", type=float, default=2e-9)
    parser.add_argument("--window", type=float, default=0.5e-9)
    parser.add_argument("--frequency", type=float, default=94e9)
    parser.add_argument("--file", default="function.dat")
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        rows = read_columns(run_folder(args.folder) / args.file, 2, min_rows=100)
        times = [row[0] for row in rows]
        values = [row[1] for row in rows]
        phasors, residual = state_phasors(times, values, args.frequency, args.start, args.period, args.window)
        passed, phase_errors, deviations = judge(phasors)
    except DataError as error:
        sys.exit(f"function: {error}")
    print(f"states_ok = {passed}")
    print_figure("worst_state_phase_err_deg", max(abs(e) for e in phase_errors))
    print_figure("worst_state_amp_dev_db", max(abs(d) for d in deviations))
    print_figure("residual_pct", 100 * residual, 2)


if __name__ == "__main__":
    main()
