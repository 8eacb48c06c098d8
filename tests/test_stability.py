import cmath
import math
import re
import shutil

import pytest

from cupel import stability
from cupel.stability import StabilityDataError

from conftest import CASES


def loop_of(name):
    data = stability.read_table(CASES / f"stability_{name}.txt", stability.LOOP_COLUMNS,
                                stability.MIN_LOOP_ROWS)
    return stability.loop_product(data)


def sparams_of(name):
    return stability.read_table(CASES / f"stability_{name}.txt", stability.SPARAMS_COLUMNS)


SUPPLY_POINTS = [(0, 0, 0), (1000, 0, 0), (100, 0, 0), (100, 40, 40), (100, 40, 0), (100, 0, 40)]


def supply_folder(folder, worst=None, worst_sparams="mu_low_first", points="points"):
    """Supply sweep files with mu 2.5 everywhere, except at the point given as worst."""
    shutil.copy(CASES / f"stability_{points}.txt", folder / stability.SUPPLY_POINTS_FILE)
    for point in SUPPLY_POINTS:
        name = worst_sparams if point == worst else "mu_high"
        shutil.copy(CASES / f"stability_{name}.txt", folder / stability.SUPPLY_FILE.format(*point))
    return folder


def bench_folder(tmp_path, sparams, loop):
    shutil.copy(CASES / f"stability_{sparams}.txt", tmp_path / stability.SPARAMS_FILE)
    shutil.copy(CASES / f"stability_{loop}.txt", tmp_path / stability.LOOP_FILE)
    return supply_folder(tmp_path)


# mu by hand

def test_mu_unilateral_is_inverse_s22():
    assert stability.mu(0.3 + 0.4j, 0, 2, 0.5) == pytest.approx(2.0)


def test_mu_bilateral_by_hand():
    # delta = 0.25 - 0.2, so mu = 0.75 / (0.475 + 0.2)
    assert stability.mu(0.5, 0.1, 2, 0.5) == pytest.approx(1 / 0.9)


def test_mu_sign_of_feedback_matters():
    # delta = 0.25 + 0.2, so mu = 0.75 / (0.275 + 0.2)
    assert stability.mu(0.5, -0.1, 2, 0.5) == pytest.approx(0.75 / 0.475)


@pytest.mark.parametrize("name, frequency", [("mu_low_last", 2e9), ("mu_low_first", 1e9)])
def test_mu_min_takes_least_in_either_order(name, frequency):
    least, where = stability.mu_min(sparams_of(name))
    assert least == pytest.approx(1 / 0.9)
    assert where == frequency


# supply sweeps

def test_supply_mu_by_hand(tmp_path):
    least, where, point = stability.supply_mu_min(supply_folder(tmp_path))
    assert least == pytest.approx(2.5)
    assert where == 1e9
    assert point == (0, 0, 0)


@pytest.mark.parametrize("worst", [(0, 0, 0), (100, 0, 40)])
def test_supply_takes_least_point_in_either_order(tmp_path, worst):
    least, where, point = stability.supply_mu_min(supply_folder(tmp_path, worst))
    assert least == pytest.approx(1 / 0.9)
    assert point == worst


@pytest.mark.parametrize("name, frequency", [("mu_low_last", 2e9), ("mu_low_first", 1e9)])
def test_supply_gives_frequency_of_least(tmp_path, name, frequency):
    least, where, point = stability.supply_mu_min(supply_folder(tmp_path, (100, 40, 0), name))
    assert least == pytest.approx(1 / 0.9)
    assert where == frequency


@pytest.mark.parametrize("points, message", [
    ("points_garbled", "not a whole number of pH"),
    ("points_partial", "not a whole number of points"),
    ("points_short_route", "does not reach (1000, 0, 0)"),
])
def test_bad_point_list_is_refused(tmp_path, points, message):
    supply_folder(tmp_path, points=points)
    with pytest.raises(StabilityDataError, match=re.escape(message)):
        stability.supply_mu_min(tmp_path)


def test_repeated_point_is_refused(tmp_path):
    supply_folder(tmp_path)
    listed = (tmp_path / stability.SUPPLY_POINTS_FILE).read_text()
    (tmp_path / stability.SUPPLY_POINTS_FILE).write_text(listed.strip() + " 0 0 0\n")
    with pytest.raises(StabilityDataError, match="listed twice"):
        stability.supply_mu_min(tmp_path)


def test_missing_sweep_file_is_refused(tmp_path):
    supply_folder(tmp_path)
    (tmp_path / stability.SUPPLY_FILE.format(100, 40, 40)).unlink()
    with pytest.raises(StabilityDataError, match="missing stability data"):
        stability.supply_mu_min(tmp_path)


def test_missing_point_list_is_refused(tmp_path):
    supply_folder(tmp_path)
    (tmp_path / stability.SUPPLY_POINTS_FILE).unlink()
    with pytest.raises(StabilityDataError, match="missing stability data"):
        stability.supply_mu_min(tmp_path)


def test_nan_in_sweep_file_is_refused(tmp_path):
    supply_folder(tmp_path, (1000, 0, 0), "nan")
    with pytest.raises(StabilityDataError, match="nan"):
        stability.supply_mu_min(tmp_path)


# Nyquist count

def test_semicircle_with_mirror_circles_once():
    assert stability.encirclements(loop_of("loop_once")) == 1


def test_near_miss_does_not_circle():
    assert stability.encirclements(loop_of("loop_near_start")) == 0


def test_clockwise_circle_counts_positive():
    assert stability.encirclements(loop_of("loop_clockwise")) == 2


def test_counterclockwise_circle_counts_negative():
    assert stability.encirclements(loop_of("loop_counterclockwise")) == -2


@pytest.mark.parametrize("name", ["loop_near_start", "loop_near_end"])
def test_margin_takes_closest_point_in_either_order(name):
    assert stability.margin(loop_of(name)) == pytest.approx(0.05, abs=1e-6)


def test_margin_of_circle_is_its_radius():
    assert stability.margin(loop_of("loop_clockwise")) == pytest.approx(0.5, abs=1e-6)


def test_coarse_sweep_is_refused():
    coarse = [1 + 0.5 * cmath.exp(-0.8j * math.pi * k) for k in range(5)]
    with pytest.raises(StabilityDataError, match="too coarse"):
        stability.encirclements(coarse)


# whole post script

def test_main_prints_every_figure(tmp_path, capsys):
    folder = bench_folder(tmp_path, "mu_low_first", "loop_clockwise")
    supply_folder(folder, (100, 0, 40), "mu_low_last")
    assert stability.main([str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "mu_min = 1.11111",
        "interstage_encirclements = 2",
        "interstage_margin = 0.5",
        "mu_min_ghz = 1",
        "mu_supply_min = 1.11111",
        "mu_supply_min_ghz = 2",
        "mu_supply_route_ph = 100",
        "mu_supply_stage1_wire_ph = 0",
        "mu_supply_balun_wire_ph = 40",
    ]


@pytest.mark.parametrize("name, ghz", [("mu_low_last", "2"), ("mu_low_first", "1")])
def test_main_prints_where_mu_is_least(tmp_path, capsys, name, ghz):
    folder = bench_folder(tmp_path, name, "loop_near_start")
    assert stability.main([str(folder)]) == 0
    assert f"mu_min_ghz = {ghz}" in capsys.readouterr().out.splitlines()


def test_counterclockwise_fails_the_same_way(tmp_path, capsys):
    folder = bench_folder(tmp_path, "mu_low_first", "loop_counterclockwise")
    assert stability.main([str(folder)]) == 0
    assert "interstage_encirclements = 2" in capsys.readouterr().out


@pytest.mark.parametrize("sparams, loop, message", [
    ("short", "loop_near_start", "at least 2"),
    ("nan", "loop_near_start", "nan"),
    ("mu_low_first", "garbled", "not a number"),
])
def test_bad_input_prints_no_figure(tmp_path, capsys, sparams, loop, message):
    folder = bench_folder(tmp_path, sparams, loop)
    assert stability.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_bad_sweep_prints_no_figure(tmp_path, capsys):
    folder = bench_folder(tmp_path, "mu_low_first", "loop_near_start")
    supply_folder(folder, points="points_garbled")
    assert stability.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a whole number of pH" in captured.err


def test_missing_file_prints_no_figure(tmp_path, capsys):
    shutil.copy(CASES / "stability_mu_low_first.txt", tmp_path / stability.SPARAMS_FILE)
    assert stability.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing stability data" in captured.err


def test_short_loop_is_refused():
    with pytest.raises(StabilityDataError, match="at least 16"):
        stability.read_table(CASES / "stability_mu_low_first.txt", stability.SPARAMS_COLUMNS, 16)


def test_wrong_header_is_refused():
    with pytest.raises(StabilityDataError, match="header"):
        stability.read_table(CASES / "stability_loop_once.txt", stability.SPARAMS_COLUMNS)
