"""Whole-circuit transient under the control logic, at its operating point's self-heating."""

import resource
import sys

from cupel import ctrlstage, function, testmode, thermal
from cupel.data import DataError, print_figure
from cupel.model import block_deck, echoed

BODY = testmode.ROOT / "benches" / "function.sp"
TRANSIENT = "tran 1p 34.5n 0 1p"
START = "2.5e-9"
# each state's 0.5 ns window opens 1.5 ns after its code change
WINDOW_DELAY = 1.5e-9


def main():
    try:
        folder, header, netlist, stdcells = testmode.signoff_paths()
    except KeyError as missing:
        sys.exit(f"function: {missing} is not set")

    try:
        stage = ctrlstage.run(folder, header, netlist, stdcells)
        title, rest = block_deck(BODY.read_text(), header, netlist, stdcells).split("\n", 1)
        deck = f"{title}\n{ctrlstage.params(stage)}\n{rest}"
        if deck.count(TRANSIENT) != 1:
            raise DataError(f"{BODY.name}: '{TRANSIENT}' found {deck.count(TRANSIENT)} times, expected once")
        point, found, rises = testmode.thermal_point(folder, "function", deck)
        retries = testmode.simulate(folder, "function", deck.replace(TRANSIENT, f"source {point}\n{TRANSIENT}"))
        power = echoed(folder / "function.log", "power_mw")
    except DataError as error:
        sys.exit(f"function: {error}")

    print(ctrlstage.describe(stage))
    if thermal.kit_heated(found):
        print("# thermal: the kit's self-heating, selft=1 on every HBT")
    else:
        print("# thermal: static electrothermal point of the operating point, found with the logic held")
        print_figure("thermal_rise_max_k", max(rises))
        print_figure("quad_thermal_tail_k", thermal.tail(found, rises, WINDOW_DELAY))
    print_figure("power_mw", power)
    print_figure("op_klu_runs", retries, unit_digits=0)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("ngspice_cpu_s", usage.ru_utime + usage.ru_stime, unit_digits=1)
    sys.stdout.flush()
    function.main(["--start", START, str(folder)])


if __name__ == "__main__":
    main()
