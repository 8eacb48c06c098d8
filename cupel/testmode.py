"""Test-mode bench: one ngspice run per reference setting, one for the AC points, then phase recovery.

d_cosim cannot restart Icarus for a second analysis in one ngspice session, so
each transient is its own ngspice run of the same netlist and seed, which keeps
the mismatch sample the same in all of them. The AC points hold the logic in
reset, so they share a run.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

from cupel import codetable, ctrlstage, recover, thermal
from cupel.data import DataError, print_figure, read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "testmode.sp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PARAMS = re.compile(r"^\.param ref_setting=\S+ ac_run=\S+ state=\S+ warm_up=\S+$", re.M)
SETTINGS = {"off": 0, "i": 1, "q": 2}
AC_STATES = (1, 5, 9, 13)
ZERO_CODES = -1
STOP_NS = 16.6
# a reading's window opens 1.6 ns after its code change
READING_DELAY = 1.6e-9

# `make testmode-warming` sets this, with the kit's own self-heating on every HBT:
# a cold start, and the sequence begun this many ns after test_en rises.
WARM_UP = "TESTMODE_WARM_UP_NS"

# The configuration's operating-point options (node shunt, gmin steps) reach these
# decks through the corner header. ngspice's transient operating point is switched off
# in every deck, and again after each reset, which brings it back; a retry with KLU
# (simulate) finds the decks by this line.
OP_FAILED = "The operating point could not be simulated successfully"
OPTRAN_OFF = "optran 1 1 1 0 0 0\n"

TRANSIENT = """.control
set num_threads=1
""" + OPTRAN_OFF + """save v(detp) v(detn) v(reading4) v(reading3) v(reading2) v(reading1) v(reading0)
source {point}
tran 1p {stop}n 0 1p
let detector = v(detp) - v(detn)
let code = 16*(v(reading4) gt 0.6) + 8*(v(reading3) gt 0.6) + 4*(v(reading2) gt 0.6) + 2*(v(reading1) gt 0.6) + (v(reading0) gt 0.6)
wrdata {output} detector code
.endc
"""

# The AC points need no logic (it is held in reset), so they share one ngspice run.
# d_cosim cannot restart Icarus after a reset, and a transient operating point after
# one hung in one mismatch sample, so in this run the logic's instance is
# replaced by its reset state: every output low through about the on-resistance of
# the kit port buffer's pull-down.
LOGIC_INSTANCE = re.compile(r"^(\+.*\s)cupel_logic$", re.M)
LOGIC_HELD = """.subckt cupel_logic_held clk rst_n state3 state2 state1 state0 test_en quadrants
+ i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done
+ reading4 reading3 reading2 reading1 reading0 vddd vss
.param r_low=150
r_i_neg i_neg vss {r_low}
r_i_mag2 i_mag2 vss {r_low}
r_i_mag1 i_mag1 vss {r_low}
r_i_mag0 i_mag0 vss {r_low}
r_q_neg q_neg vss {r_low}
r_q_mag2 q_mag2 vss {r_low}
r_q_mag1 q_mag1 vss {r_low}
r_q_mag0 q_mag0 vss {r_low}
r_det_en det_en vss {r_low}
r_done done vss {r_low}
r_reading4 reading4 vss {r_low}
r_reading3 reading3 vss {r_low}
r_reading2 reading2 vss {r_low}
r_reading1 reading1 vss {r_low}
r_reading0 reading0 vss {r_low}
.ends cupel_logic_held
"""
THERMAL_SETUP = """listing expand > thermal_listing.txt
shell PYTHONPATH={root} python3 -m cupel.thermal thermal_listing.txt thermal.ng{analysis}
"""
AC_CASE = """alterparam ref_setting = {setting}
alterparam state = {state}
reset
""" + OPTRAN_OFF + """shell PYTHONPATH={root} python3 -m cupel.thermal thermal_listing.txt thermal_predict.ng --codes {codes}
source thermal_predict.ng
source thermal.ng
let gain = v(outp) - v(outn)
wrdata {output} gain
"""


def inline(text):
    """The project's own includes read in place, with $ROOT filled in, as signoff does for decks."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match and pathlib.Path(match.group(1)).is_relative_to(ROOT):
            lines.append(inline(pathlib.Path(match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(body, header, netlist, stdcells, params, control):
    """A deck: the body's title, the corner's models and cells, the body, one analysis."""
    if not PARAMS.search(body):
        raise DataError(f"{BODY.name}: no '.param ref_setting= ac_run= state= warm_up=' line")
    title, rest = body.split("\n", 1)
    rest = inline(PARAMS.sub(params, rest))
    rest = re.sub(r"^\.end\s*$", "", rest, flags=re.M)
    return f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{rest}\n{control}.end\n"


def run_deck(folder, name, text, runner=subprocess.run):
    """One ngspice run; its log, and whether it failed and whether at the operating point."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = runner(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or "simulation(s) aborted" in log
    return failed, OP_FAILED in log


def simulate(folder, name, text, runner=subprocess.run):
    """Run a deck; where gmin and source stepping find no operating point, run it once more with KLU.

    The stepping fails in some mismatch samples and not in others, and any small
    change of its path finds the point. KLU solves the same equations, so a point
    that it finds is the same operating point; the transient fallback, which is not,
    stays off in both runs. Returns the number of such second runs, 0 or 1.
    """
    failed, at_op = run_deck(folder, name, text, runner)
    if not failed:
        return 0
    if at_op and OPTRAN_OFF in text:
        retry = text.replace(OPTRAN_OFF, OPTRAN_OFF + "option klu\n")
        failed, _ = run_deck(folder, f"{name}_klu", retry, runner)
        if not failed:
            return 1
        name = f"{name}_klu"
    raise DataError(f"ngspice failed on {name}; see {folder / (name + '.log')}")


def ac_deck(body, header, netlist, stdcells, runs, stage):
    """One deck for the AC points, (name, reference setting, state) each, with the logic held in reset."""
    try:
        table = codetable.parse(codetable.RTL.read_text())
    except codetable.TableError as error:
        raise DataError(f"code table: {error}") from None
    cases = "".join(AC_CASE.format(setting=setting, state=state, output=f"{name}.dat", root=ROOT,
                                   codes="0 0" if state == ZERO_CODES else " ".join(map(str, table[state])))
                    for name, setting, state in runs)
    params = f".param ref_setting=0 ac_run=1 state={runs[0][2]} warm_up=0\n{ctrlstage.params(stage)}"
    setup = THERMAL_SETUP.format(root=ROOT, analysis=" --analysis")
    control = (f"{LOGIC_HELD}.control\nset num_threads=1\n{OPTRAN_OFF}{setup}"
               f"set thermal_analysis = ( ac lin 1 94e9 94e9 )\n{cases}.endc\n")
    deck, count = LOGIC_INSTANCE.subn(r"\1cupel_logic_held", compose(body, header, netlist, stdcells, params, control))
    if count != 1:
        raise DataError(f"{BODY.name}: {count} instances of cupel_logic, expected one")
    return deck


def thermal_point(folder, name, deck):
    """A transient deck's static electrothermal point, found with the logic held in reset.

    The co-simulated logic allows one analysis a run, so the point is found in a run
    of its own, whose outputs sit where the transient's operating point has them.
    Writes NAME_point.ng, which sets every HBT's dtemp, and returns its name with
    the devices and their rises.
    """
    held, count = LOGIC_INSTANCE.subn(r"\1cupel_logic_held", deck)
    if count != 1:
        raise DataError(f"{name}: {count} instances of cupel_logic, expected one")
    # the last control block holds the analysis; the code table's comes before it
    blocks = list(re.finditer(r"^\.control\n.*?^\.endc\n", held, re.M | re.S))
    if not blocks:
        raise DataError(f"{name}: no control block")
    control = blocks[-1]
    setup = THERMAL_SETUP.format(root=ROOT, analysis="")
    point_control = (f"{LOGIC_HELD}.control\nset num_threads=1\n{OPTRAN_OFF}{setup}"
                     "source thermal.ng\nsetplot new\nlet point_rise = const.thermal_dt\n"
                     "wrdata point_rise.txt point_rise\n.endc\n")
    simulate(folder, f"{name}_thermal", held[:control.start()] + point_control + held[control.end():])

    found = thermal.devices((folder / "thermal_listing.txt").read_text())
    rises = [row[1] for row in read_columns(folder / "point_rise.txt", 2)]
    script = f"{name}_point.ng"
    (folder / script).write_text(thermal.point(found, rises))
    return script, found, rises


def signoff_paths():
    """Run folder, corner header, cells netlist and the kit's standard cells of a command bench."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stdcells


def main():
    try:
        folder, header, netlist, stdcells = signoff_paths()
        warm_up = float(os.environ.get(WARM_UP, "0"))
    except KeyError as missing:
        sys.exit(f"testmode: {missing} is not set")
    except ValueError:
        sys.exit(f"testmode: {WARM_UP} is not a number")
    body = BODY.read_text()

    retries = 0
    try:
        stage = ctrlstage.run(folder, header, netlist, stdcells)
        rise, settle_tail, kit = 0.0, 0.0, False
        for setting, value in SETTINGS.items():
            params = f".param ref_setting={value} ac_run=0 state=0 warm_up={warm_up:g}\n{ctrlstage.params(stage)}"
            name = f"testmode_{setting}"
            control = TRANSIENT.format(stop=f"{STOP_NS + warm_up:g}", output=f"{name}.dat", point="{point}")
            deck = compose(body, header, netlist, stdcells, params, control)
            point, found, rises = thermal_point(folder, name, deck)
            kit = thermal.kit_heated(found)
            rise = max(rise, *rises)
            settle_tail = max(settle_tail, thermal.tail(found, rises, READING_DELAY))
            retries += simulate(folder, name, deck.replace("{point}", point))
        runs = [(f"testmode_ac_{k}", 0, state) for k, state in enumerate(AC_STATES)]
        # both codes at zero: the feedthrough, and each reference on its own
        runs += [(f"testmode_ac_zero_{setting}", value, ZERO_CODES) for setting, value in SETTINGS.items()]
        retries += simulate(folder, "testmode_ac", ac_deck(body, header, netlist, stdcells, runs, stage))

        # Readings that give no phase leave the recovered figures out, so that their
        # rows fail in this run while the rows from the AC points are still judged.
        result = recover.figures(folder, len(AC_STATES))
    except DataError as error:
        sys.exit(f"testmode: {error}")

    print(ctrlstage.describe(stage))
    if warm_up:
        print_figure("warm_up_ns", warm_up, unit_digits=1)
    if kit:
        print("# thermal: the kit's self-heating, selft=1 on every HBT")
    else:
        print("# thermal: static electrothermal point of each transient's operating point, found with the logic held")
        print_figure("thermal_rise_max_k", rise)
        print_figure("quad_thermal_tail_k", settle_tail)
    recover.report(result)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("op_klu_runs", retries, unit_digits=0)
    print_figure("ngspice_cpu_s", usage.ru_utime + usage.ru_stime, unit_digits=1)


if __name__ == "__main__":
    main()
