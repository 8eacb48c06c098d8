import shutil

import pytest

from conftest import CASES
from cupel import flow
from cupel.flow import FlowReportError


def case_text(name):
    return (CASES / name).read_text()


def work_home(tmp_path, finish="flow_finish_setup_worst_first.rpt", drc="flow_route_drc_three.rpt",
              log="flow_route_three.log", sdc="flow_final.sdc"):
    tail = (flow.PLATFORM, flow.DESIGN, flow.VARIANT)
    reports, logs, results = (tmp_path.joinpath(kind, *tail) for kind in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    for name, target in ((finish, reports / "6_finish.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (log, logs / "5_2_route.log"), (sdc, results / "6_final.sdc")):
        if name is not None:
            shutil.copy(CASES / name, target)
    return tmp_path


# slack

@pytest.mark.parametrize("name", ["flow_finish_setup_worst_first.rpt", "flow_finish_hold_worst_first.rpt"])
def test_worst_setup_and_hold_in_either_order(name):
    setup, hold = flow.timing(case_text(name))
    assert setup == pytest.approx(-0.12)
    assert hold == pytest.approx(0.08)


def test_reg_to_reg_section_is_not_read_as_setup():
    found = flow.sections(case_text("flow_finish_setup_worst_first.rpt"))
    assert flow.worst_slack(found[flow.SETUP_SECTION], "setup") == pytest.approx(-0.12)
    assert flow.worst_slack(found[flow.SETUP_SECTION + " reg to reg"], "reg to reg") == pytest.approx(-0.05)


def test_violation_rounded_to_zero_stays_negative():
    setup, hold = flow.timing(case_text("flow_finish_rounded_violation.rpt"))
    assert setup == pytest.approx(flow.ROUNDED_VIOLATION_NS)
    assert setup < 0
    assert hold == pytest.approx(0.08)


def test_verdict_must_agree_with_sign():
    with pytest.raises(FlowReportError, match="marked MET"):
        flow.worst_slack(["          -0.12   slack (MET)"], "setup")
    with pytest.raises(FlowReportError, match="marked VIOLATED"):
        flow.worst_slack(["           0.12   slack (VIOLATED)"], "setup")


@pytest.mark.parametrize("name, message", [
    ("flow_finish_no_hold.rpt", "path_delay min"),
    ("flow_finish_garbled_slack.rpt", "unreadable slack"),
    ("flow_finish_slow_only.rpt", "no corner fast"),
    ("flow_finish_no_setup_path.rpt", "no timed path"),
])
def test_bad_finish_reports_are_refused(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow.timing(case_text(name))


def test_repeated_section_is_refused():
    text = case_text("flow_finish_setup_worst_first.rpt")
    with pytest.raises(FlowReportError, match="twice"):
        flow.timing(text + text)


# routing

def test_route_violations_take_the_last_counts():
    assert flow.route_violations(case_text("flow_route_drc_three.rpt"),
                                 case_text("flow_route_three.log")) == 3 + 1


def test_clean_route():
    assert flow.route_violations("", case_text("flow_route_clean.log")) == 0


def test_drc_report_must_match_router_count():
    with pytest.raises(FlowReportError, match="router counted 0"):
        flow.route_violations(case_text("flow_route_drc_three.rpt"), case_text("flow_route_clean.log"))


@pytest.mark.parametrize("name, message", [
    ("flow_route_no_antenna.log", "antenna"),
    ("flow_route_unfinished.log", "detailed-route"),
])
def test_incomplete_route_logs_are_refused(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow.route_violations("", case_text(name))


# derate

def test_derate_present():
    flow.check_derate(case_text("flow_final.sdc"))


@pytest.mark.parametrize("name, message", [
    ("flow_final_no_late_derate.sdc", "no late derate"),
    ("flow_final_small_derate.sdc", "1.025"),
])
def test_missing_or_small_derate_is_refused(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow.check_derate(case_text(name))


# whole run folder

def test_main_prints_three_figures(tmp_path, capsys):
    assert flow.main([str(work_home(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.12", "hold_slack_ns = 0.08", "route_violations = 4"]


@pytest.mark.parametrize("missing", ["finish", "drc", "log", "sdc"])
def test_missing_report_fails(tmp_path, capsys, missing):
    assert flow.main([str(work_home(tmp_path, **{missing: None}))]) == 1
    assert "missing" in capsys.readouterr().err


def test_broken_report_fails(tmp_path, capsys):
    assert flow.main([str(work_home(tmp_path, finish="flow_finish_garbled_slack.rpt"))]) == 1
    assert "unreadable slack" in capsys.readouterr().err
