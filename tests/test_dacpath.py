import math

import numpy
import pytest

from cupel import ctrlstage, dacpath
from cupel.data import DataError

STEP = 2e-12
EDGES = [0.515e-9 + 2e-9 * k for k in range(4)]
VDDD = 1.2
VCC = 2.5


def ramp(t, at, width, low, high):
    """A linear edge from low to high centred on at."""
    return low + (high - low) * numpy.clip((t - at) / width + 0.5, 0, 1)


def clock(t):
    phase = (t - 0.5e-9) % 2e-9
    rising = numpy.clip(phase / 30e-12, 0, 1)
    falling = numpy.clip((phase - 1e-9) / 30e-12, 0, 1)
    return numpy.where(t < 0.5e-9, 0.0, VDDD * (rising - falling))


def bench(pin_delay=0.7e-9, shifter_delay=0.5e-9, dac_delay=1.0e-9, taus=(0.1e-9,) * 4,
          levels=(3e-3, 7e-3, -7e-3, 7e-3, 3e-3)):
    """The bench's four code changes: i_mag2 up, i_neg up, i_neg down, i_mag2 down."""
    t = numpy.arange(0, 8.6e-9, STEP)
    pins = {"i_mag2": ramp(t, EDGES[0] + pin_delay, 50e-12, 0, VDDD) - ramp(t, EDGES[3] + pin_delay, 50e-12, 0, VDDD),
            "i_neg": ramp(t, EDGES[1] + pin_delay, 50e-12, 0, VDDD) - ramp(t, EDGES[2] + pin_delay, 50e-12, 0, VDDD)}
    shifted = {name: numpy.interp(t - shifter_delay, t, values) * VCC / VDDD for name, values in pins.items()}
    current = numpy.full_like(t, levels[0])
    for k, edge in enumerate(EDGES):
        start = edge + dac_delay
        after = t >= start
        current[after] = levels[k + 1] + (levels[k] - levels[k + 1]) * numpy.exp(-(t[after] - start) / taus[k])
    outp = VCC - 5 * current
    outn = VCC + 5 * current
    return t, clock(t), pins, shifted, outp, outn


def expected_settle(tau, delay=1.0e-9):
    """Settling time of an exponential approach whose final level is read over the period's last 0.2 ns."""
    left = tau / 0.2e-9 * (math.exp(-(1.8e-9 - delay) / tau) - math.exp(-(2.0e-9 - delay) / tau))
    return delay - tau * math.log(0.01 + left)


def test_each_code_change_is_timed_from_its_clock_edge():
    records = dacpath.measure(*bench())
    assert [(r["pin"], r["rising"]) for r in records] == [
        ("i_mag2", True), ("i_neg", True), ("i_neg", False), ("i_mag2", False)]
    for record in records:
        assert record["pin_s"] == pytest.approx(0.7e-9, abs=3e-12)
        assert record["shifter_s"] == pytest.approx(1.2e-9, abs=3e-12)
        assert record["half_s"] == pytest.approx(1.0e-9 + 0.1e-9 * math.log(2), abs=4e-12)
        assert record["settled_s"] == pytest.approx(expected_settle(0.1e-9), abs=4e-12)
    assert [r["step_a"] * 1e3 for r in records] == pytest.approx([4.0, -14.0, 14.0, -4.0], abs=0.01)


def test_a_slower_tail_is_caught():
    records = dacpath.measure(*bench(taus=(0.1e-9, 0.15e-9, 0.1e-9, 0.1e-9)))
    assert records[1]["settled_s"] == pytest.approx(expected_settle(0.15e-9), abs=4e-12)
    assert records[0]["settled_s"] == pytest.approx(expected_settle(0.1e-9), abs=4e-12)
    assert expected_settle(0.15e-9) - expected_settle(0.1e-9) > 0.15e-9


def figures(capsys, records):
    dacpath.report(records)
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#")}


@pytest.mark.parametrize("slow", [1, 3])
def test_the_worst_edge_is_reported_in_either_order(capsys, slow):
    taus = [0.1e-9] * 4
    taus[slow] = 0.15e-9
    records = [{"vcc": 2.375, **record} for record in dacpath.measure(*bench(taus=taus))]
    found = figures(capsys, records)
    assert found["dac_settle_ns"] == pytest.approx(expected_settle(0.15e-9) * 1e9, abs=0.004)
    assert found["window_margin_ns"] == pytest.approx(1.6 - found["dac_settle_ns"], abs=1e-6)


def test_a_drift_slower_than_a_period_counts_against_the_period_end():
    t, clk, pins, shifted, outp, outn = bench()
    drift = 0.01e-3 * (t / 1e-9)
    records = dacpath.measure(t, clk, pins, shifted, outp - 5 * drift, outn + 5 * drift)
    for record in records:
        assert record["window_error"] < 0.006


def test_a_current_still_moving_at_the_period_end_is_refused_or_unsettled():
    records = dacpath.measure(*bench(taus=(0.1e-9, 0.6e-9, 0.1e-9, 0.1e-9)))
    assert records[1]["settled_s"] > 1.7e-9
    assert records[1]["window_error"] > 0.05


def test_an_edge_without_a_whole_period_after_it_is_left_out():
    t, clk, pins, shifted, outp, outn = bench()
    keep = t < EDGES[3] + 1.5e-9
    records = dacpath.measure(t[keep], clk[keep], {k: v[keep] for k, v in pins.items()},
                              {k: v[keep] for k, v in shifted.items()}, outp[keep], outn[keep])
    assert len(records) == 3


def test_a_shifter_that_does_not_follow_its_pin_is_refused():
    t, clk, pins, shifted, outp, outn = bench()
    shifted["i_neg"] = VCC - shifted["i_neg"]
    with pytest.raises(DataError):
        dacpath.measure(t, clk, pins, shifted, outp, outn)


def test_two_pins_in_one_period_are_refused():
    t, clk, pins, shifted, outp, outn = bench()
    pins["i_neg"] = pins["i_mag2"].copy()
    shifted["i_neg"] = shifted["i_mag2"].copy()
    with pytest.raises(DataError):
        dacpath.measure(t, clk, pins, shifted, outp, outn)


def test_no_dac_step_is_refused():
    t, clk, pins, shifted, outp, outn = bench()
    with pytest.raises(DataError):
        dacpath.measure(t, clk, pins, shifted, outp * 0 + VCC, outn * 0 + VCC)


def write(path, columns):
    rows = numpy.column_stack(columns)
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_load_reads_its_columns_and_refuses_garbled_files(tmp_path):
    t, clk, pins, shifted, outp, outn = bench()
    vectors = [clk, pins["i_mag2"], pins["i_neg"], shifted["i_mag2"], shifted["i_neg"], outp, outn]
    good = tmp_path / "good.dat"
    write(good, [column for vector in vectors for column in (t, vector)])
    loaded = dacpath.load(good)
    assert len(dacpath.measure(*loaded)) == 4

    short = tmp_path / "short.dat"
    write(short, [column for vector in vectors[:-1] for column in (t, vector)])
    with pytest.raises(DataError):
        dacpath.load(short)

    shifted_time = tmp_path / "time.dat"
    write(shifted_time, [column for k, vector in enumerate(vectors) for column in (t + (k == 3) * STEP, vector)])
    with pytest.raises(DataError):
        dacpath.load(shifted_time)

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("e", "x", 5))
    with pytest.raises(DataError):
        dacpath.load(garbled)

    with pytest.raises(DataError):
        dacpath.load(tmp_path / "missing.dat")


def register(t, rise_delay, rise_width, fall_delay, fall_width):
    """A register output that takes a one at the first edge and a zero at the second."""
    return (ramp(t, 0.515e-9 + rise_delay, rise_width, 0, VDDD)
            - ramp(t, 2.515e-9 + fall_delay, fall_width, 0, VDDD))


def test_stage_delays_and_edges_of_each_direction():
    t = numpy.arange(0, 4.5e-9, 1e-12)
    stage = ctrlstage.measure(t, clock(t), register(t, 0.35e-9, 100e-12, 0.33e-9, 60e-12))
    assert stage.rise_s == pytest.approx(0.35e-9, abs=2e-12)
    assert stage.fall_s == pytest.approx(0.33e-9, abs=2e-12)
    # a linear edge spends 80 percent of its width between 10 and 90 percent
    assert stage.rise_ramp_s == pytest.approx(100e-12, abs=3e-12)
    assert stage.fall_ramp_s == pytest.approx(60e-12, abs=3e-12)


def test_stage_parameters_put_the_midpoint_at_the_measured_delay():
    line = ctrlstage.params(ctrlstage.Stage(0.35e-9, 0.33e-9, 100e-12, 60e-12))
    values = dict(item.split("=") for item in line.split()[1:])
    assert float(values["stage_rise"]) + float(values["stage_latency"]) + float(values["stage_rise_ramp"]) / 2 \
        == pytest.approx(0.35e-9, rel=1e-3)
    assert float(values["stage_fall"]) + float(values["stage_latency"]) + float(values["stage_fall_ramp"]) / 2 \
        == pytest.approx(0.33e-9, rel=1e-3)
    with pytest.raises(DataError):
        ctrlstage.params(ctrlstage.Stage(10e-12, 0.33e-9, 100e-12, 60e-12))


def test_stage_refuses_a_dead_or_late_register():
    t = numpy.arange(0, 4.5e-9, 1e-12)
    with pytest.raises(DataError):
        ctrlstage.measure(t, clock(t), numpy.zeros_like(t))
    with pytest.raises(DataError):
        ctrlstage.measure(t, clock(t), register(t, 2.2e-9, 60e-12, 2.1e-9, 60e-12))
    with pytest.raises(DataError):
        ctrlstage.measure(t[t < 1.5e-9], clock(t)[t < 1.5e-9], register(t, 0.3e-9, 60e-12, 0.3e-9, 60e-12)[t < 1.5e-9])


@pytest.mark.parametrize("delay, share", [(1.2e-9, 0.25 * (math.exp(-4) - math.exp(-8))),
                                          (1.3e-9, 0.25 * (math.exp(-3) - math.exp(-7)))])
def test_what_a_late_step_leaves_in_the_reading_window(delay, share):
    records = dacpath.measure(*bench(dac_delay=delay, taus=(1e-13,) * 4))
    for record in records:
        assert record["window_error"] == pytest.approx(share, rel=0.03)


@pytest.mark.parametrize("late", [0, 2])
def test_the_worst_window_error_is_reported_in_either_order(capsys, late):
    taus = [1e-13] * 4
    taus[late] = 0.2e-9
    records = [{"vcc": 2.625, **record} for record in dacpath.measure(*bench(dac_delay=1.2e-9, taus=taus))]
    found = figures(capsys, records)
    assert found["window_error_pct"] == pytest.approx(100 * records[late]["window_error"], abs=1e-3)
    assert found["window_error_pct"] > 2 * 100 * 0.25 * (math.exp(-4) - math.exp(-8))
