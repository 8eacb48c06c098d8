"""Slack and routing figures from the OpenROAD flow's reports for cupel_ctrl."""

import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "cupel_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"
POWER_SECTION = "finish report_power"

# OpenSTA prints slack to 10 ps. A violated path that rounds to -0.00 is
# reported half a digit below zero, so that it cannot pass as zero.
ROUNDED_VIOLATION_NS = -0.005

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) (\d+\.\d+)\s*$")
SECTION_RULE = "=" * 20


class FlowReportError(ValueError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Map each section title of an ORFS report_metrics file to its lines."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        if not line.startswith(SECTION_RULE) or index + 1 >= len(lines):
            continue
        title = lines[index + 1].strip()
        if title in found:
            raise FlowReportError(f"section '{title}' appears twice")
        body = []
        for later in lines[index + 2:]:
            if later.startswith(SECTION_RULE):
                break
            body.append(later)
        found[title] = body
    return found


def section(found, title):
    if title not in found:
        raise FlowReportError(f"no section '{title}' in the finish report")
    return found[title]


def worst_slack(lines, title):
    """Least slack over the paths of one report_checks section, in ns."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowReportError(f"'{title}': unreadable slack line {line.strip()!r}")
        value, verdict = float(match.group(1)), match.group(2)
        if verdict == "MET" and value < 0:
            raise FlowReportError(f"'{title}': negative slack {value} marked MET")
        if verdict == "VIOLATED" and value > 0:
            raise FlowReportError(f"'{title}': positive slack {value} marked VIOLATED")
        if verdict == "VIOLATED":
            value = min(value, ROUNDED_VIOLATION_NS)
        slacks.append(value)
    if not slacks:
        raise FlowReportError(f"'{title}' holds no timed path")
    return min(slacks)


def corners(lines):
    return {match.group(1) for match in map(CORNER_LINE.match, lines) if match}


def timing(text):
    """Worst setup and hold slack of the finish report, with both corners loaded."""
    found = sections(text)
    loaded = corners(section(found, POWER_SECTION))
    missing = [name for name in CORNERS if name not in loaded]
    if missing:
        raise FlowReportError(f"the finish report has no corner {', '.join(missing)}")
    setup = worst_slack(section(found, SETUP_SECTION), SETUP_SECTION)
    hold = worst_slack(section(found, HOLD_SECTION), HOLD_SECTION)
    return setup, hold


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowReportError(f"the route log gives no {what}")
    return int(counts[-1])


def route_violations(drc_text, log_text):
    """Detailed-route violations left in the DRC report plus nets that fail the antenna check."""
    markers = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    routed = last_count(ROUTE_COUNT, log_text, "detailed-route violation count")
    if markers != routed:
        raise FlowReportError(
            f"the DRC report lists {markers} violations where the router counted {routed}")
    return markers + last_count(ANTENNA_COUNT, log_text, "antenna check")


def check_derate(sdc_text):
    """The final constraints must still carry the derate that the slack figures assume."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for side, factor in DERATE.items():
        if side not in found:
            raise FlowReportError(f"the final SDC has no {side} derate")
        if abs(found[side] - factor) > 1e-6:
            raise FlowReportError(f"the final SDC's {side} derate is {found[side]}, not {factor}")


def figures(work):
    work = pathlib.Path(work)
    tail = pathlib.Path(PLATFORM, DESIGN, VARIANT)
    reports, logs, results = (work / kind / tail for kind in ("reports", "logs", "results"))
    check_derate(read(results / "6_final.sdc"))
    setup, hold = timing(read(reports / "6_finish.rpt"))
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cupel.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        results = figures(argv[0])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
