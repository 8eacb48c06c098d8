import importlib.util
import json
import shutil

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# report items

def test_item_with_sample_and_range():
    figure = datasheet.parse_item("3.8299 deg (at most 8) at slow_cold sample 4; 20 values from 2.6467 to 3.8299")
    assert (figure.value, figure.unit, figure.bound) == ("3.8299", "deg", 8.0)
    assert (figure.corner, figure.sample) == ("slow_cold", 4)
    assert (figure.count, figure.least, figure.greatest, figure.outside) == (20, "2.6467", "3.8299", 0)


def test_item_at_one_corner_without_unit_or_sample():
    figure = datasheet.parse_item("16 (at least 16) at typical")
    assert (figure.value, figure.unit, figure.bound, figure.corner) == ("16", "", 16.0, "typical")
    assert figure.sample is None and figure.count is None


def test_item_with_negative_bound_and_rows_outside():
    figure = datasheet.parse_item("-9.0242 dB (at most -6) at fast_cold sample 1; 20 values from -15.343 to -9.0242")
    assert (figure.value, figure.bound, figure.least) == ("-9.0242", -6.0, "-15.343")
    missed = datasheet.parse_item("10.3808 % (at most 1) at slow_hot sample 1; 12 values from 0.1294 to 10.381, 2 outside")
    assert (missed.unit, missed.outside) == ("%", 2)


@pytest.mark.parametrize("text", [
    "",
    "3.8299 deg at slow_cold sample 4",
    "nan deg (at most 8) at typical",
    "3.8299 deg (at most 8) at slow_cold sample four",
    "3.8299 deg (at most 8) at slow_cold sample 4; 20 values from 2.6467 to",
    "3.8299 deg (8) at slow_cold",
    "there is no [[bench]] named model yet",
])
def test_garbled_item_is_refused(text):
    with pytest.raises(datasheet.ReportError):
        datasheet.parse_item(text)


# views

def test_view_follows_the_extracted_cells():
    assert datasheet.view("states", ["vmcore"], {"vmcore"}) == "extracted core"
    assert datasheet.view("stability", [], {"vmcore"}) == "schematic"
    # a cell that the configuration does not give an extracted netlist stays a schematic
    assert datasheet.view("states", ["vmcore"], set()) == "schematic"


def test_fixed_views():
    assert datasheet.view("model", [], {"vmcore"}) == "model"
    assert datasheet.view("logic", [], {"vmcore"}) == "RTL"
    assert datasheet.view("flow", ["vmcore"], {"vmcore"}) == "layout (flow)"


def runs_with(tmp_path, bench, cases):
    for corner, case in cases.items():
        run = tmp_path / "spec" / bench / corner
        run.mkdir(parents=True)
        shutil.copy(CASES / case, run / "cells.spice")
    return tmp_path


def test_bench_view_from_the_run_folders(tmp_path):
    runs_with(tmp_path, "states", {"typical": "datasheet_cells_extracted.spice",
                                   "slow_hot_sample_1": "datasheet_cells_extracted.spice"})
    runs_with(tmp_path, "stability", {"typical": "datasheet_cells_schematic.spice"})
    assert datasheet.bench_view(tmp_path, "states", {"vmcore"}) == "extracted core"
    assert datasheet.bench_view(tmp_path, "stability", {"vmcore"}) == "schematic"


def test_bench_runs_on_different_netlists_are_refused(tmp_path):
    runs_with(tmp_path, "states", {"typical": "datasheet_cells_extracted.spice",
                                   "slow_hot": "datasheet_cells_schematic.spice"})
    with pytest.raises(datasheet.ReportError):
        datasheet.bench_view(tmp_path, "states", {"vmcore"})


def test_bench_without_runs_is_refused(tmp_path):
    with pytest.raises(datasheet.ReportError):
        datasheet.bench_view(tmp_path, "noise", {"vmcore"})


# rows against a report

def rows(*names_benches):
    return [datasheet.Row(name=name, about="", limit="", bench=bench, group="specification")
            for name, bench in names_benches]


def test_rows_filled_from_a_report(tmp_path):
    runs_with(tmp_path, "states", {"slow_hot_sample_3": "datasheet_cells_extracted.spice"})
    runs_with(tmp_path, "drive", {"typical": "datasheet_cells_extracted.spice"})
    runs_with(tmp_path, "testmode", {"slow_hot_sample_1": "datasheet_cells_extracted.spice"})
    report = json.loads((CASES / "datasheet_report.json").read_text())
    filled = datasheet.fill(rows(("gain", "states"), ("drift", "testmode"), ("agreement", "model"),
                                 ("p1db", "drive"), ("slack", "flow")),
                            report, tmp_path, {"vmcore"}, "case")
    status = {row.name: (row.status, row.view) for row in filled}
    assert status == {
        "gain": ("met", "extracted core"),
        "drift": ("unmet, pending", "extracted core"),
        "agreement": ("not yet run", "model"),
        "p1db": ("met (stretch)", "extracted core"),
        "slack": ("not yet run", "layout (flow)"),
    }
    assert filled[1].reason == "still settling at slow_hot"


def test_row_missing_from_the_report_is_refused(tmp_path):
    runs_with(tmp_path, "states", {"typical": "datasheet_cells_extracted.spice"})
    report = json.loads((CASES / "datasheet_report.json").read_text())
    with pytest.raises(datasheet.ReportError):
        datasheet.fill(rows(("noise_figure", "noise")), report, tmp_path, {"vmcore"}, "case")


def test_report_without_spec_items_is_refused(tmp_path):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    del report["checks"]["spec"]["items"]
    with pytest.raises(datasheet.ReportError):
        datasheet.fill(rows(("gain", "states")), report, tmp_path, {"vmcore"}, "case")


def test_garbled_report_file_is_refused(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(datasheet.ReportError):
        datasheet.read_report(tmp_path)
    with pytest.raises(datasheet.ReportError):
        datasheet.read_report(tmp_path / "absent")


# drive levels

def test_drive_levels_read_and_garbled(tmp_path):
    (tmp_path / "post.log").write_text("p1db_dbm = -23.69\n"
                                       "# pin  -44.99 dBm  gain   9.83 dB  phase shift    0.00 deg\n"
                                       "# pin  -20.00 dBm  gain   7.52 dB  phase shift    4.96 deg\n")
    assert datasheet.drive_points(tmp_path) == [(-44.99, 9.83, 0.0), (-20.0, 7.52, 4.96)]
    (tmp_path / "post.log").write_text("# pin  -44.99 dBm  gain   nan dB  phase shift    0.00 deg\n")
    with pytest.raises(datasheet.ReportError):
        datasheet.drive_points(tmp_path)


def test_report_judged_on_another_limit_is_refused(tmp_path):
    runs_with(tmp_path, "states", {"typical": "datasheet_cells_extracted.spice"})
    report = json.loads((CASES / "datasheet_report.json").read_text())
    row = rows(("gain", "states"))
    row[0].bound = 1.0
    with pytest.raises(datasheet.ReportError):
        datasheet.fill(row, report, tmp_path, {"vmcore"}, "case")
