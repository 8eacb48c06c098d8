#!/usr/bin/env python3
"""Results table and plots of the datasheet, from one signoff run."""

import argparse
import cmath
import io
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
from PIL import Image

from cupel import noise, recover, states, testmode
from cupel.data import DataError, read_columns

CONFIGS = ("cupel", "vmcore")
PLOTS = ROOT / "doc" / "plots"
RESULTS = ROOT / "doc" / "results.rst"
LAYOUT_PLOT = PLOTS / "vmcore.png"
PLOT_SIZE_IN = (7.0, 4.5)
PLOT_DPI = 100
PLOT_LIMIT_BYTES = 100_000

# benches whose view does not depend on the netlists that a run read
FIXED_VIEWS = {"model": "model", "logic": "RTL", "flow": "layout (flow)"}
# benches that the closing run may not have yet; their rows then read "not yet run"
LATER_BENCHES = ("model", "flow")
LATER_ROWS = {
    "model_agreement": "model",
    "model_rms_phase": "model",
    "flow_setup_slack": "flow",
    "flow_hold_slack": "flow",
    "flow_violations": "flow",
}

NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
ITEM = re.compile(
    rf"^(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \((?P<limit>at (?:least|most) (?P<bound>{NUMBER}))\)"
    rf" at (?P<corner>[a-z][a-z0-9_]*)(?: sample (?P<sample>\d+))?"
    rf"(?:; (?P<count>\d+) values from (?P<least>{NUMBER}) to (?P<greatest>{NUMBER})"
    rf"(?:, (?P<outside>\d+) outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>[^:]+): (?P<text>.+)$")
NO_BENCH = re.compile(r"^there is no \[\[bench\]\] named (?P<bench>\w+) yet$")
EXTRACTED = re.compile(r"^\* (\S+), extracted by the project$", re.M)
PIN_LINE = re.compile(
    rf"^# pin\s+(?P<pin>{NUMBER}) dBm\s+gain\s+(?P<gain>{NUMBER}) dB\s+phase shift\s+(?P<phase>{NUMBER}) deg$")


class ReportError(ValueError):
    """A signoff report or configuration that is missing or cannot be read."""


@dataclass
class Figure:
    """One row's worst figure as signoff printed it."""
    value: str
    unit: str
    bound: float
    corner: str
    sample: int | None
    count: int | None
    least: str | None
    greatest: str | None
    outside: int


@dataclass
class Row:
    name: str
    about: str
    limit: str
    bench: str
    group: str
    bound: float | None = None
    figure: Figure | None = None
    status: str = ""
    reason: str = ""
    view: str = ""


# report items

def parse_item(text):
    """A spec item's text, such as '3.83 deg (at most 8) at slow_cold sample 4; 20 values from 2.6 to 3.83'."""
    match = ITEM.match(text.strip())
    if not match:
        raise ReportError(f"unreadable result text {text!r}")
    groups = match.groupdict()
    return Figure(
        value=groups["value"],
        unit=groups["unit"] or "",
        bound=float(groups["bound"]),
        corner=groups["corner"],
        sample=int(groups["sample"]) if groups["sample"] else None,
        count=int(groups["count"]) if groups["count"] else None,
        least=groups["least"],
        greatest=groups["greatest"],
        outside=int(groups["outside"] or 0),
    )


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ReportError(f"{path}: no '{key}'")
    return report


def check_section(report, name, where):
    section = report["checks"].get(name)
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise ReportError(f"{where}: no checks.{name}.items")
    return section


# configuration

def load_config(path):
    """Each file of a configuration, the file itself first and then what it includes, as (path, table)."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    files = [(path, table)]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        files += load_config(ROOT / name)
    return files


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    raise ReportError(f"row {spec['name']}: no min or max")


def config_rows(name, files):
    rows = []
    for path, table in files:
        locked = path.name.endswith(".limits.toml")
        for spec in table.get("spec", []):
            if name == "vmcore":
                group = "core"
            elif spec.get("stretch") and locked:
                group = "stretch"
            else:
                group = "specification" if locked else "project"
            rows.append(Row(name=spec["name"], about=spec.get("about", ""), limit=limit_text(spec),
                            bench=spec["figure"].split(".")[0], group=group,
                            bound=spec.get("max", spec.get("min"))))
    return rows


def corner_names(files):
    names = [corner["name"] for _, table in files for corner in table.get("corner", [])]
    if not names:
        raise ReportError("the configuration has no [[corner]]")
    return names


def corner_temperatures(files):
    return {corner["name"]: float(corner["temp"]) for _, table in files for corner in table.get("corner", [])}


def drawn_cells(files):
    """Cells that the configuration gives an extracted netlist."""
    return {cell["name"] for _, table in files for cell in table.get("cell", []) if cell.get("extracted")}


# views

def view(bench, extracted, drawn):
    """The netlists behind a bench's figures: fixed for model, logic and flow, else by what was extracted."""
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    used = sorted(set(extracted) & set(drawn))
    if not used:
        return "schematic"
    if used == ["vmcore"]:
        return "extracted core"
    return "extracted " + ", ".join(used)


def bench_view(folder, bench, drawn):
    """One view for every run of a bench, read from the cells file that signoff leaves in each run folder."""
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise ReportError(f"{folder / 'spec' / bench}: no run folder with a cells.spice")
    views = {view(bench, EXTRACTED.findall(run.read_text()), drawn) for run in runs}
    if len(views) != 1:
        raise ReportError(f"bench {bench}: its runs read different netlists ({', '.join(sorted(views))})")
    return views.pop()


# rows against the report

def stretch_notes(section):
    notes = {}
    for note in section.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            notes[match["name"]] = (match["verdict"], match["text"])
    return notes


def fill(rows, report, folder, drawn, where):
    section = check_section(report, "spec", where)
    items = {item.get("name"): item for item in section["items"]}
    notes = stretch_notes(section)
    for row in rows:
        item = items.get(row.name)
        if item is not None:
            pending = item.get("pending", "")
            absent = NO_BENCH.match(item.get("text", ""))
            if absent and absent["bench"] in LATER_BENCHES:
                row.status, row.reason = "not yet run", pending or item["text"]
            else:
                row.figure = parse_item(item.get("text", ""))
                status = item.get("status")
                if status == "pass":
                    row.status = "met"
                elif status == "fail":
                    row.status = "unmet, pending" if pending else "missed"
                    row.reason = pending
                else:
                    raise ReportError(f"{where}: row {row.name} has status {status!r}")
        elif row.name in notes:
            verdict, text = notes[row.name]
            row.figure = parse_item(text)
            row.status = ("met" if verdict.startswith("met") else "missed") + " (stretch)"
        elif row.bench in LATER_BENCHES:
            row.status = "not yet run"
        else:
            raise ReportError(f"{where}: no result for row {row.name}")
        if row.figure and row.bound is not None and not math.isclose(row.figure.bound, row.bound):
            raise ReportError(f"{where}: row {row.name} was judged against {row.figure.bound:g}, "
                              f"the configuration says {row.bound:g}")
        row.view = bench_view(folder, row.bench, drawn) if row.figure else FIXED_VIEWS.get(row.bench, "")
    return rows


def later_placeholders(rows):
    """Rows of the model and the flow that the configuration does not hold yet."""
    present = {row.name for row in rows}
    return [Row(name=name, about="", limit="not configured in this run", bench=bench, group="project",
                status="not yet run", reason="not in the configuration of this run",
                view=FIXED_VIEWS[bench])
            for name, bench in LATER_ROWS.items() if name not in present]


# generated text

def escape(text):
    return re.sub(r"_(?=\W|$)", r"\\_", re.sub(r"([\\*`|])", r"\\\1", text))


def result_cells(row):
    figure = row.figure
    if figure is None:
        return ["not yet run", "", "", "", row.view]
    result = f"{figure.value} {figure.unit}".strip()
    spread = ""
    if figure.count:
        spread = f"{figure.least} to {figure.greatest} ({figure.count} runs)"
    if figure.sample is not None:
        sample = str(figure.sample)
    elif row.view in ("RTL", "layout (flow)", "model"):
        sample = "n/a"
    else:
        sample = "nominal"
    return [result, spread, figure.corner, sample, row.view]


GROUPS = (
    ("specification", "Specification rows"),
    ("stretch", "Stretch rows"),
    ("project", "Project rows"),
    ("core", "Drawn core alone"),
)


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 30 10 10 14 9 6 10 10", ""]
    header = ["Row", "Description", "Limit", "Result", "Range", "Corner", "Sample", "View", "Status"]
    body = [header]
    for row in rows:
        body.append([f"``{row.name}``", escape(row.about), escape(row.limit)]
                    + [escape(cell) for cell in result_cells(row)] + [row.status])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def results_text(rows, reports, run, area, power, checks, pending_items, model_plot, generator):
    lines = [f".. Generated by {generator} from the {run}; edit the script, not this file.", ""]
    lines += [f".. |run| replace:: {run}",
              f".. |core_area| replace:: {area:,.0f} um2",
              f".. |supply_power| replace:: {power}",
              f".. |verdict_cupel| replace:: {reports['cupel']['verdict']}",
              f".. |verdict_vmcore| replace:: {reports['vmcore']['verdict']}", ""]
    for group, title in GROUPS:
        chosen = [row for row in rows if row.group == group]
        if not chosen:
            continue
        lines += [title, "~" * len(title), ""] + table(chosen) + [""]

    lines += ["Checks of the drawn core", "~~~~~~~~~~~~~~~~~~~~~~~~", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 15 15 70", "",
              "   * - Check", "     - Status", "     - Result"]
    for check, status, text in checks:
        lines += [f"   * - {check}", f"     - {status}", f"     - {escape(text)}"]
    lines.append("")

    unmet = [row for row in rows if not row.status.startswith("met")]
    if unmet:
        lines += ["Rows not met", "~~~~~~~~~~~~", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 18 12 12 58", "",
                  "   * - Row", "     - Status", "     - Best figure", "     - Reason"]
        for row in unmet:
            best = f"{row.figure.value} {row.figure.unit}".strip() if row.figure else "none"
            lines += [f"   * - ``{row.name}``", f"     - {row.status}", f"     - {escape(best)}",
                      f"     - {escape(row.reason)}" if row.reason else "     -"]
        lines.append("")

    if pending_items:
        lines += ["Other open items", "~~~~~~~~~~~~~~~~", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 25 75", "",
                  "   * - Item", "     - Reason"]
        for key, reason in pending_items:
            lines += [f"   * - ``{key}``", f"     - {escape(reason)}"]
        lines.append("")

    lines += ["Model test mode", "~~~~~~~~~~~~~~~", ""]
    if model_plot:
        lines += [f".. figure:: plots/{model_plot.name}", "",
                  "   Recovered phases of the 16 states against the model's own AC phases at 94 GHz",
                  "   (Verilog-A model).", ""]
    else:
        lines += ["Not yet run: this run has no model bench.", ""]
    return "\n".join(lines)


def run_label(folder, given):
    if given:
        return given
    if folder.resolve() != (ROOT / "build" / "signoff").resolve():
        raise ReportError(f"{folder} is not this project's build/signoff, so name its run with --run")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise ReportError("git cannot name the commit; name the run with --run")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"signoff run of commit {commit.stdout.strip()}" + (" with local changes" if changed else "")


def core_checks(report, where):
    found = []
    for check in ("drc", "lvs", "pex"):
        section = check_section(report, check, where)
        if not section["items"]:
            raise ReportError(f"{where}: checks.{check} has no item")
        for item in section["items"]:
            found.append((check.upper() if check != "pex" else "extraction", item.get("status", ""),
                          item.get("text", "")))
    return found


def open_items(path):
    """Rows of the pending list that name no configuration's check, which the reports therefore do not carry."""
    if not path.is_file():
        return []
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.split(":")[0] not in CONFIGS and key not in LATER_BENCHES:
            items.append((key, reason.strip()))
    return items


# plots

def new_figure(columns=2):
    figure, axes = pyplot.subplots(1, columns, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    return figure, axes


def save(figure, name):
    path = PLOTS / name
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI)
    pyplot.close(figure)
    # a 128-colour palette keeps the committed plots small, at no visible cost for line plots
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise ReportError(f"{path}: {size} bytes, over {PLOT_LIMIT_BYTES}")
    return path


def run_dir(folder, bench, name):
    path = folder / "spec" / bench / name
    if not path.is_dir():
        raise ReportError(f"{path}: missing")
    return path


def relative_phase(gain, reference):
    """Phase from the reference state, 0 to 360 degrees less a half step, so state 0 starts at 0."""
    return (math.degrees(cmath.phase(gain / reference)) + states.STEP_DEG / 2) % 360 - states.STEP_DEG / 2


def plot_states(folder):
    swept = states.load(run_dir(folder, "states", "typical_sample_1"))
    frequencies = [point[0] / 1e9 for point in swept[0]]
    figure, (gain_axis, phase_axis) = new_figure()
    colours = pyplot.get_cmap("viridis")
    for k, points in enumerate(swept):
        colour = colours(k / (states.STATES - 1))
        gain_axis.plot(frequencies, [20 * math.log10(abs(p[1])) for p in points], color=colour, lw=1)
        phase = [relative_phase(p[1], q[1]) for p, q in zip(points, swept[0])]
        phase_axis.plot(frequencies, phase, color=colour, lw=1)
        phase_axis.text(frequencies[-1] + 0.2, phase[-1], str(k), fontsize=7, va="center")
    gain_axis.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title="gain, same colours")
    phase_axis.set(xlabel="frequency (GHz)", ylabel="phase from state 0 (deg)", title="phase, labelled by state",
                   yticks=range(0, 360, 45))
    phase_axis.set_xlim(right=frequencies[-1] + 1)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("16 states, states bench, typical, sample 1", fontsize=9)
    return save(figure, "states_gain_phase.png")


def plot_state_errors(folder, corners):
    figure, (phase_axis, gain_axis) = new_figure()
    for corner in corners:
        swept = states.load(run_dir(folder, "states", f"{corner}_sample_1"))
        frequencies = [point[0] / 1e9 for point in swept[0]]
        gains = [[points[i][1] for points in swept] for i in range(len(frequencies))]
        phase_axis.plot(frequencies, [states.rms_phase_error(g) for g in gains], marker=".", label=corner)
        gain_axis.plot(frequencies, [states.rms_gain_error(g) for g in gains], marker=".", label=corner)
    phase_axis.set(xlabel="frequency (GHz)", ylabel="rms phase error (deg)", ylim=(0, None))
    gain_axis.set(xlabel="frequency (GHz)", ylabel="rms gain error (dB)", ylim=(0, None))
    phase_axis.legend(fontsize=8)
    for axis in (phase_axis, gain_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("states bench, each corner's sample 1", fontsize=9)
    return save(figure, "states_rms_errors.png")


def plot_noise(folder, corners, temperatures):
    figure, axis = new_figure(1)
    for corner in corners:
        run = run_dir(folder, "noise", f"{corner}_sample_1")
        kelvin = temperatures[corner] + 273.15
        figures = []
        for k in range(states.STATES):
            values = noise.read_contributions(run / f"noise_{k}.txt")
            figures.append(10 * math.log10(noise.noise_factor(values[noise.TOTAL], values[noise.SOURCE], kelvin)))
        mean = sum(figures) / len(figures)
        axis.plot(range(states.STATES), figures, marker="o", ms=3, label=f"{corner} (mean {mean:.2f} dB)")
    axis.set(xlabel="state", ylabel="noise figure at 94 GHz (dB)", xticks=range(states.STATES), ylim=(0, None),
             title="noise bench, each corner's sample 1")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return save(figure, "noise_states.png")


def drive_points(run):
    """Input power, gain and phase shift from the '# pin' lines that cupel.drive prints."""
    for log in ("post.log", "run.log"):
        path = run / log
        if path.is_file():
            points = [PIN_LINE.match(line.strip()) for line in path.read_text().splitlines()
                      if line.startswith("# pin")]
            if points:
                if not all(points):
                    raise ReportError(f"{path}: unreadable '# pin' line")
                return [(float(p["pin"]), float(p["gain"]), float(p["phase"])) for p in points]
    raise ReportError(f"{run}: no '# pin' lines in post.log or run.log")


def plot_drive(folder):
    points = drive_points(run_dir(folder, "drive", "typical"))
    if len(points) < 2:
        raise ReportError("the drive bench printed fewer than two levels")
    power = [p[0] for p in points]
    figure, (gain_axis, phase_axis) = new_figure()
    gain_axis.plot(power, [p[1] for p in points], marker="o")
    gain_axis.axhline(points[0][1] - 1, ls="--", color="grey", lw=1, label="1 dB below the lowest level")
    phase_axis.plot(power, [p[2] for p in points], marker="o", color="tab:red")
    gain_axis.set(xlabel="input power (dBm)", ylabel="gain at 94 GHz (dB)")
    phase_axis.set(xlabel="input power (dBm)", ylabel="phase shift from the lowest level (deg)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("drive bench, typical, transient", fontsize=9)
    return save(figure, "drive.png")


def testmode_phases(run, count):
    """AC and recovered phases in degrees from the first state, -45 to 315, and their differences.

    None where the run's readings gave no phase.
    """
    result = recover.figures(run, count)
    if "recovery_failed" in result:
        return None
    ac = [recover.read_phasor(run / f"testmode_ac_{k}.dat") for k in range(count)]
    ac_deg = [(math.degrees(cmath.phase(v / ac[0])) + 45) % 360 - 45 for v in ac]
    errors = [0.0] + [result[f"phase_err_{k}_deg"] for k in range(1, count)]
    return ac_deg, [a + e for a, e in zip(ac_deg, errors)], errors


def plot_testmode(folder, corners):
    runs = [path for path in (folder / "spec" / "testmode").glob("*_sample_*") if path.is_dir()]
    if not runs:
        raise ReportError(f"{folder / 'spec' / 'testmode'}: no run folder")
    count = len(testmode.AC_STATES)
    figure, (phase_axis, error_axis) = new_figure()
    markers = dict(zip(corners, "osD^v<>"))
    colours = dict(zip(corners, pyplot.rcParams["axes.prop_cycle"].by_key()["color"]))
    for run in runs:
        if run.name.rsplit("_sample_", 1)[0] not in markers:
            raise ReportError(f"{run}: corner is not in the configuration")
    runs.sort(key=lambda path: (corners.index(path.name.rsplit("_sample_", 1)[0]), path.name))

    unrecovered = 0
    for run in runs:
        corner, sample = run.name.rsplit("_sample_", 1)
        phases = testmode_phases(run, count)
        if phases is None:
            unrecovered += 1
            continue
        ac_deg, found, errors = phases
        label = corner if sample == "1" else None
        phase_axis.scatter(ac_deg, found, marker=markers[corner], color=colours[corner], s=18, label=label)
        error_axis.plot(testmode.AC_STATES[1:], errors[1:], marker=markers[corner], color=colours[corner],
                        lw=0.8, label=label)
    phase_axis.plot([-45, 315], [-45, 315], color="grey", lw=0.8)
    phase_axis.set(xlabel="AC phase from state 1 (deg)", ylabel="recovered phase (deg)",
                   xticks=range(0, 316, 90), yticks=range(0, 316, 90))
    error_axis.axhline(0, color="grey", lw=0.8)
    error_axis.set(xlabel="state", ylabel="recovered less AC (deg)", xticks=testmode.AC_STATES[1:])
    phase_axis.legend(fontsize=8)
    for axis in (phase_axis, error_axis):
        axis.grid(alpha=0.3)
    title = f"testmode bench, {len(runs)} runs (every corner and sample)"
    if unrecovered:
        title += f", {unrecovered} with no recovered phase"
    figure.suptitle(title, fontsize=9)
    return save(figure, "testmode_phases.png")


def model_testmode_phases(run):
    """AC and recovered phases of the model's 16 states, degrees from state 0, and their differences."""
    # The model bench is newer than the other readers, so it is imported only where its data exists.
    from cupel import model

    series = []
    for setting in range(3):
        rows = read_columns(run / f"model_testmode_{setting}.dat", 2, min_rows=1000)
        series.append(recover.readings([row[0] for row in rows], [row[1] for row in rows],
                                       model.START_S, model.PERIOD_S, model.WINDOW_S, model.READINGS))
    recovered, *_ = recover.recover(*series)
    ac = model.centre_gains(model.read_band(run, "model_states"))
    _, errors = recover.phase_rms(recovered, ac)
    ac_deg = [(math.degrees(cmath.phase(v / ac[0])) + states.STEP_DEG / 2) % 360 - states.STEP_DEG / 2 for v in ac]
    errors = [0.0] + errors
    return ac_deg, [a + e for a, e in zip(ac_deg, errors)], errors


def plot_model_testmode(folder, corners):
    """The model's 16-state test mode at each corner it ran; None where the run has no model bench."""
    bench = folder / "spec" / "model"
    if not bench.is_dir():
        return None
    runs = [bench / corner for corner in corners if (bench / corner).is_dir()]
    if not runs:
        raise ReportError(f"{bench}: no run folder of a configured corner")
    figure, (phase_axis, error_axis) = new_figure()
    for run in runs:
        ac_deg, found, errors = model_testmode_phases(run)
        phase_axis.scatter(ac_deg, found, s=14, label=run.name)
        error_axis.plot(range(1, states.STATES), errors[1:], marker="o", ms=3, lw=0.8, label=run.name)
    phase_axis.plot([-45, 360], [-45, 360], color="grey", lw=0.8)
    phase_axis.set(xlabel="AC phase from state 0 (deg)", ylabel="recovered phase (deg)",
                   xticks=range(0, 361, 90), yticks=range(0, 361, 90))
    error_axis.axhline(0, color="grey", lw=0.8)
    error_axis.set(xlabel="state", ylabel="recovered less AC (deg)", xticks=range(1, states.STATES, 2))
    phase_axis.legend(fontsize=8)
    for axis in (phase_axis, error_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("model bench, 16 states in test mode", fontsize=9)
    return save(figure, "testmode_model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the folder holding cupel/ and vmcore/ (build/signoff)")
    parser.add_argument("--run", help="name of the run, such as 'clean-clone CI run of commit cb881a5'")
    args = parser.parse_args(argv)

    try:
        run = run_label(args.folder, args.run)
        reports, rows, files = {}, [], {}
        for name in CONFIGS:
            folder = args.folder / name
            files[name] = load_config(ROOT / "signoff" / f"{name}.toml")
            reports[name] = read_report(folder)
            rows += fill(config_rows(name, files[name]), reports[name], folder, drawn_cells(files[name]),
                         str(folder / "report.json"))
        rows += later_placeholders(rows)

        area = reports["vmcore"]["figures"].get("vmcore.area_um2")
        if not isinstance(area, (int, float)):
            raise ReportError(f"{args.folder / 'vmcore' / 'report.json'}: no figure vmcore.area_um2")
        power_row = next((row for row in rows if row.name == "supply_power"), None)
        if power_row is None or power_row.figure is None:
            raise ReportError("no result for row supply_power")
        power = f"{float(power_row.figure.value):.1f} {power_row.figure.unit}"
        checks = core_checks(reports["vmcore"], str(args.folder / "vmcore" / "report.json"))

        if not LAYOUT_PLOT.is_file():
            raise ReportError(f"{LAYOUT_PLOT}: missing; draw it with layout/vmcore.py --png {LAYOUT_PLOT}")
        PLOTS.mkdir(parents=True, exist_ok=True)
        cupel = args.folder / "cupel"
        corners = corner_names(files["cupel"])
        plots = [plot_states(cupel), plot_state_errors(cupel, corners),
                 plot_noise(cupel, corners, corner_temperatures(files["cupel"])),
                 plot_drive(cupel), plot_testmode(cupel, corners)]
        model_plot = plot_model_testmode(cupel, corners)
        if model_plot:
            plots.append(model_plot)

        pending = open_items(ROOT / "signoff" / "pending")
        RESULTS.write_text(results_text(rows, reports, run, area, power, checks, pending, model_plot,
                                        "doc/datasheet.py"))
    except (ReportError, DataError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    except KeyError as error:
        sys.exit(f"datasheet: a configuration or report entry has no {error}")

    print(f"{RESULTS.relative_to(ROOT)}: {len(rows)} rows from the {run}")
    order = [group for group, _ in GROUPS]
    for row in sorted(rows, key=lambda row: order.index(row.group)):
        figure = f"{row.figure.value} {row.figure.unit}".strip() if row.figure else "-"
        print(f"  {row.name:26s} {figure:>16s}  {row.view:15s} {row.status}")
    if not model_plot:
        print("  model test mode: no data in this run, not plotted")
    for path in plots + [LAYOUT_PLOT]:
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
