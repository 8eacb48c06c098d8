"""Gain compression and phase against input power at 94 GHz from transients."""

import argparse
import cmath
import math
import sys

from cupel.data import DataError, print_figure, read_columns, run_folder
from cupel.states import wrap_deg
from cupel.tone import phasor

LOAD_OHM = 100.0


def available_dbm(source_peak_volts, source_ohm=50.0):
    """Available power of a sinusoidal source of open-circuit peak voltage V."""
    return 10 * math.log10(source_peak_volts ** 2 / (8 * source_ohm) / 1e-3)


def output_dbm(phasor_volts):
    return 10 * math.log10(abs(phasor_volts) ** 2 / (2 * LOAD_OHM) / 1e-3)


def p1db(levels_dbm, gains_db):
    """Input power at which gain is 1 dB below its value at the lowest level.

    Levels must rise. The crossing is interpolated linearly; a sweep that never
    compresses by 1 dB gives no figure.
    """
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise DataError("need two or more levels with a gain each")
    if any(b <= a for a, b in zip(levels_dbm, levels_dbm[1:])):
        raise DataError("input levels must rise")
    target = gains_db[0] - 1.0
    for (p0, g0), (p1, g1) in zip(zip(levels_dbm, gains_db), zip(levels_dbm[1:], gains_db[1:])):
        if g1 <= target < g0:
            return p0 + (g0 - target) * (p1 - p0) / (g0 - g1)
    raise DataError(f"gain never falls 1 dB below {gains_db[0]:.2f} dB up to {levels_dbm[-1]:.1f} dBm")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="comma-separated source amplitudes, volts peak, rising")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--long-window", type=float, nargs=2, metavar=("START", "STOP"),
                        help="window of drive_long.dat, one level repeated in a longer run")
    parser.add_argument("--long-level", type=int, default=0, help="index of the level that drive_long.dat repeats")
    parser.add_argument("--frequency", type=float, default=94e9)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        amplitudes = [float(a) for a in args.levels.split(",")]
        folder = run_folder(args.folder)
        levels, gains, phases = [], [], []
        for n, amplitude in enumerate(amplitudes):
            rows = read_columns(folder / f"drive_{n}.dat", 2, min_rows=100)
            out = phasor([r[0] for r in rows], [r[1] for r in rows], args.frequency, *args.window)
            levels.append(available_dbm(amplitude))
            gains.append(output_dbm(out) - levels[-1])
            phases.append(math.degrees(cmath.phase(out)))
        compression = p1db(levels, gains)
        if args.long_window:
            rows = read_columns(folder / "drive_long.dat", 2, min_rows=100)
            out = phasor([r[0] for r in rows], [r[1] for r in rows], args.frequency, *args.long_window)
            if not 0 <= args.long_level < len(levels):
                raise DataError(f"no level {args.long_level} to repeat")
            length_db = abs(output_dbm(out) - levels[args.long_level] - gains[args.long_level])
    except (DataError, ValueError) as error:
        sys.exit(f"drive: {error}")
    print_figure("p1db_dbm", compression, 2)
    print_figure("small_signal_gain_db", gains[0], 2)
    if args.long_window:
        print_figure("length_check_db", length_db, 3)
    for level, gain, phase in zip(levels, gains, phases):
        print(f"# pin {level:7.2f} dBm  gain {gain:6.2f} dB  phase shift {wrap_deg(phase - phases[0]):7.2f} deg")


if __name__ == "__main__":
    main()
