"""Code table chosen from the whole circuit's simulated map of signed (I, Q) code pairs."""

import argparse
import cmath
import math
import sys

import numpy

from cupel.data import DataError, print_figure, read_columns, run_folder
from cupel.states import BAND_HZ, CENTRE_HZ, STATES, STEP_DEG, rms_gain_error, rms_phase_error, wrap_deg

CODES = range(-7, 8)

# A state's cost is its phase error in degrees and its gain error weighed at
# 2 degrees a dB. The phase error is the main figure, and the gain error has
# more margin to its limit.
DEGREES_PER_DB = 2.0
OFFSET_STEP_DEG = 0.25
LEVEL_STEP_DB = 0.25


def load(folder):
    """Frequencies and the S21 of every code pair but (0, 0), from map_I_Q.dat files (f re im)."""
    folder = run_folder(folder)
    gains, frequencies = {}, None
    for i in CODES:
        for q in CODES:
            if i == 0 and q == 0:
                continue
            rows = read_columns(folder / f"map_{i}_{q}.dat", 3, min_rows=2)
            points = [row[0] for row in rows]
            if frequencies is None:
                frequencies = points
            elif points != frequencies:
                raise DataError(f"map_{i}_{q}.dat: frequency points differ from the first pair's")
            gains[(i, q)] = [complex(row[1], row[2]) for row in rows]
    return frequencies, gains


def centre_index(frequencies):
    found = [k for k, f in enumerate(frequencies) if abs(f - CENTRE_HZ) < 1]
    if not found:
        raise DataError("no point at 94 GHz")
    return found[0]


def pick(pairs, phases, levels, offset_deg, level_db):
    """For each state the pair nearest to offset + k x 22.5 degrees at level_db, and the summed cost.

    phases are in degrees against the pair (7, 0) and levels in dB, both at 94 GHz.
    """
    targets = offset_deg + STEP_DEG * numpy.arange(STATES)
    phase = (phases[None, :] - targets[:, None] + 180.0) % 360.0 - 180.0
    level = DEGREES_PER_DB * (levels[None, :] - level_db)
    cost = phase * phase + level * level
    chosen = cost.argmin(axis=1)
    return [pairs[index] for index in chosen], float(cost[numpy.arange(STATES), chosen].sum())


def score(frequencies, gains, table):
    """Worst rms phase and gain errors over 90 to 100 GHz of a table."""
    band = [k for k, f in enumerate(frequencies) if BAND_HZ[0] - 1 <= f <= BAND_HZ[1] + 1]
    if not band:
        raise DataError("the map does not cover 90 to 100 GHz")
    phase = max(rms_phase_error([gains[pair][k] for pair in table]) for k in band)
    gain = max(rms_gain_error([gains[pair][k] for pair in table]) for k in band)
    return phase, gain


def choose(frequencies, gains):
    """The table of least worst rms phase error plus the gain error at 2 degrees a dB."""
    centre = centre_index(frequencies)
    pairs = [pair for pair, sweep in gains.items() if sweep[centre] != 0]
    if (7, 0) not in pairs:
        raise DataError("the pair (7, 0), the phase reference, is missing or has zero gain")
    reference = cmath.phase(gains[(7, 0)][centre])
    phases = numpy.array([math.degrees(cmath.phase(gains[pair][centre]) - reference) for pair in pairs])
    levels = numpy.array([20 * math.log10(abs(gains[pair][centre])) for pair in pairs])
    best, seen = None, set()
    for offset in numpy.arange(-STEP_DEG / 2, STEP_DEG / 2, OFFSET_STEP_DEG):
        for level in numpy.arange(levels.min(), levels.max(), LEVEL_STEP_DB):
            table, _ = pick(pairs, phases, levels, offset, level)
            if len(set(table)) != STATES or tuple(table) in seen:
                continue
            seen.add(tuple(table))
            phase, gain = score(frequencies, gains, table)
            merit = phase + DEGREES_PER_DB * gain
            if best is None or merit < best[0]:
                best = (merit, table, phase, gain)
    if best is None:
        raise DataError("no table with 16 distinct pairs")
    return best[1], best[2], best[3]


def rtl_lines(table):
    lines = []
    for k, (i, q) in enumerate(table):
        i_text = f"-4'sd{-i}" if i < 0 else f"4'sd{i}"
        q_text = f"-4'sd{-q}" if q < 0 else f"4'sd{q}"
        lines.append(f"      4'd{k}: {{i_code, q_code}} = {{{i_text}, {q_text}}};")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        frequencies, gains = load(args.folder)
        table, phase, gain = choose(frequencies, gains)
    except DataError as error:
        sys.exit(f"codemap: {error}")
    print_figure("table_rms_phase_deg", phase)
    print_figure("table_rms_gain_db", gain)
    for line in rtl_lines(table):
        print(f"# {line.strip()}")


if __name__ == "__main__":
    main()
