"""Mean gain at 94 GHz of the states bench with the schematic core and with the drawn one."""

import argparse
import sys

from cupel import states
from cupel.data import DataError, print_figure, run_folder


def mean_gain(folder):
    return states.figures(states.load(run_folder(folder)))["mean_gain_db"]


def compare(schematic, drawn):
    """Both mean gains in dB and what the drawing costs (schematic less drawn)."""
    schematic_db, drawn_db = mean_gain(schematic), mean_gain(drawn)
    return {"mean_gain_schematic_db": schematic_db, "mean_gain_drawn_db": drawn_db,
            "drawn_core_loss_db": schematic_db - drawn_db}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="states run folder with the schematic core")
    parser.add_argument("drawn", help="states run folder with the drawn core")
    args = parser.parse_args(argv)
    try:
        result = compare(args.schematic, args.drawn)
        for name, value in result.items():
            print_figure(name, value, 2)
    except DataError as error:
        sys.exit(f"core_gain: {error}")


if __name__ == "__main__":
    main()
