"""Phase and gain errors of the 16 states from the AC bench's S-parameters."""

import argparse
import cmath
import math
import pathlib
import sys

from cupel.data import DataError, print_figure, read_columns, require_finite, run_folder

STATES = 16
STEP_DEG = 360.0 / STATES
BAND_HZ = (90e9, 100e9)
CENTRE_HZ = 94e9


def wrap_deg(angle):
    """Angle wrapped to [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def read_state(path):
    """Frequency, S21 and S11 of one state: wrdata columns f re im f re im."""
    rows = read_columns(path, 6, min_rows=2)
    points = []
    for row in rows:
        if row[0] != row[3]:
            raise DataError(f"{path}: S21 and S11 frequencies differ at {row[0]:g} Hz")
        points.append((row[0], complex(row[1], row[2]), complex(row[4], row[5])))
    return points


def load(folder):
    folder = pathlib.Path(folder)
    states = [read_state(folder / f"states_{k}.dat") for k in range(STATES)]
    frequencies = [point[0] for point in states[0]]
    for k, points in enumerate(states):
        if [point[0] for point in points] != frequencies:
            raise DataError(f"state {k}: frequency points differ from state 0")
    return states


def phase_errors(gains):
    """Each state's phase relative to state 0, less k x 22.5 degrees, in degrees."""
    if len(gains) != STATES:
        raise DataError(f"{len(gains)} states, expected {STATES}")
    require_finite(gains, "state gains")
    if any(gain == 0 for gain in gains):
        raise DataError("a state has zero gain, so its phase is undefined")
    reference = cmath.phase(gains[0])
    return [wrap_deg(math.degrees(cmath.phase(gain) - reference) - k * STEP_DEG)
            for k, gain in enumerate(gains)]


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def rms_phase_error(gains):
    return rms(phase_errors(gains))


def rms_gain_error(gains):
    require_finite(gains, "state gains")
    if any(gain == 0 for gain in gains):
        raise DataError("a state has zero gain, so its gain in dB is undefined")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    mean = sum(decibels) / len(decibels)
    return rms([value - mean for value in decibels])


def figures(states):
    for points in states:
        require_finite([value for point in points for value in point], "state sweep")
    frequencies = [point[0] for point in states[0]]
    in_band = [i for i, f in enumerate(frequencies) if BAND_HZ[0] - 1 <= f <= BAND_HZ[1] + 1]
    if not in_band or frequencies[in_band[0]] > BAND_HZ[0] + 1 or frequencies[in_band[-1]] < BAND_HZ[1] - 1:
        raise DataError("the sweep does not cover 90 to 100 GHz")
    centre = [i for i, f in enumerate(frequencies) if abs(f - CENTRE_HZ) < 1]
    if not centre:
        raise DataError("no point at 94 GHz")

    def gains_at(i):
        return [points[i][1] for points in states]

    phase = max(rms_phase_error(gains_at(i)) for i in in_band)
    gain = max(rms_gain_error(gains_at(i)) for i in in_band)
    mean_gain = sum(20 * math.log10(abs(g)) for g in gains_at(centre[0])) / STATES
    s11 = max(20 * math.log10(abs(points[i][2])) for points in states for i in in_band)
    return {"rms_phase_deg": phase, "rms_gain_db": gain, "mean_gain_db": mean_gain, "s11_db": s11}


def centre_table(states):
    """One comment line a state: gain, phase and phase error at 94 GHz."""
    index = [i for i, point in enumerate(states[0]) if abs(point[0] - CENTRE_HZ) < 1][0]
    gains = [points[index][1] for points in states]
    errors = phase_errors(gains)
    reference = cmath.phase(gains[0])
    return [f"# state {k:2d}  gain {20 * math.log10(abs(g)):6.2f} dB  "
            f"phase {wrap_deg(math.degrees(cmath.phase(g) - reference)):8.2f} deg  error {e:6.2f} deg"
            for k, (g, e) in enumerate(zip(gains, errors))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typical-nominal", type=float, metavar="DB",
                        help="mean gain of the typical nominal run, to print this run's mean gain above it")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        states_loaded = load(run_folder(args.folder))
        result = figures(states_loaded)
    except DataError as error:
        sys.exit(f"states: {error}")
    if args.typical_nominal is not None:
        result["mean_gain_over_typical_db"] = result["mean_gain_db"] - args.typical_nominal
    for name, value in result.items():
        print_figure(name, value)
    for line in centre_table(states_loaded):
        print(line)


if __name__ == "__main__":
    main()
