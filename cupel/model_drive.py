"""The fitted model's 16 states against input power at 94 GHz, from a model bench run folder."""

import argparse
import cmath
import math
import pathlib
import sys

from cupel import drive, model, states, testmode
from cupel.data import DataError, print_figure, read_columns, run_folder
from cupel.tone import phasor

# source peak volts, -45 to -12 dBm available; the first eight are the drive bench's
LEVELS = (3.56e-3, 6.32e-3, 10.02e-3, 14.16e-3, 20.0e-3, 28.25e-3, 39.91e-3, 63.25e-3, 100.2e-3, 158.9e-3)
WINDOW_S = (2e-9, 3e-9)
STOP = "3n"

DECK = """Cupel model: output of the 16 states against input power at 94 GHz
{corner}
.include model_fit.inc
{codetable}
.param state=0 amplitude={first}
{controls}
vrefsel1 refsel1 0 0
vrefsel0 refsel0 0 0
vdet_en det_en 0 0
{instance}.control
pre_osdi cupel.osdi
set num_threads=1
{optran}{levels}.endc
.end
"""

LEVEL = """alterparam amplitude = {amplitude}
let k = 0
while k < 16
  alterparam state = $&k
  reset
  {optran}  destroy all
  save outp outn
  tran {step} {stop} 0 {step}
  let out = v(outp) - v(outn)
  set name = "model_drive_{level}_{{$&k}}.dat"
  wrdata $name out
  let k = k + 1
end
"""


def deck(header, table):
    levels = "".join(LEVEL.format(amplitude=amplitude, level=n, optran=testmode.OPTRAN_OFF,
                                  step=model.TRAN_STEP, stop=STOP)
                     for n, amplitude in enumerate(LEVELS))
    return DECK.format(corner=model.corner_lines(header), codetable=model.CODETABLE.read_text(), first=LEVELS[0],
                       controls=model.state_controls(table), optran=testmode.OPTRAN_OFF, levels=levels,
                       instance=model.MODEL_INSTANCE.format(transient="sin(0 {amplitude} 94e9)"))


def gains(folder):
    """Transducer gain phasor of each state at each level, from the output tone over the window."""
    result = []
    for n, amplitude in enumerate(LEVELS):
        row = []
        for k in range(states.STATES):
            data = read_columns(folder / f"model_drive_{n}_{k}.dat", 2, min_rows=100)
            out = phasor([r[0] for r in data], [r[1] for r in data], model.CENTRE_HZ, *WINDOW_S)
            magnitude = 10 ** ((drive.output_dbm(out) - drive.available_dbm(amplitude)) / 20)
            row.append(cmath.rect(magnitude, cmath.phase(out)))
        result.append(row)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="a model bench run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder).resolve()
        for name in ("cupel.osdi", "model_fit.inc", "header.spice"):
            if not (folder / name).is_file():
                raise DataError(f"{folder / name}: missing, so the folder holds no fitted model")
        table = model.code_table(model.CODETABLE.read_text())
        testmode.simulate(folder, "model_drive", deck(str(folder / "header.spice"), table))
        levels = gains(folder)
    except DataError as error:
        sys.exit(f"model_drive: {error}")

    powers = [drive.available_dbm(amplitude) for amplitude in LEVELS]
    mean_db = [sum(20 * math.log10(abs(g)) for g in row) / states.STATES for row in levels]
    print("# pin dBm  mean gain dB  rms phase deg  rms gain dB  state 2 gain dB  state 2 shift deg")
    for power, row, mean in zip(powers, levels, mean_db):
        shift = states.wrap_deg(math.degrees(cmath.phase(row[2] / levels[0][2])))
        print(f"# {power:7.1f}  {mean:12.2f}  {states.rms_phase_error(row):13.2f}  "
              f"{states.rms_gain_error(row):11.2f}  {20 * math.log10(abs(row[2])):15.2f}  {shift:17.2f}")
    try:
        print_figure("model_p1db_dbm", drive.p1db(powers, mean_db), unit_digits=2)
    except DataError as error:
        print(f"# no input P1dB: {error}")


if __name__ == "__main__":
    main()
