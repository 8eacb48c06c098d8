import cmath
import math

import numpy
import pytest

from cupel import recover
from cupel.data import DataError


def detector_readings(vectors, reference, gain=0.8, offset=0.013, drift=0.0):
    """Square-law readings: zero code, each state, zero code again."""
    sequence = [0] + list(vectors) + [0]
    values = [gain * abs(v + reference) ** 2 + offset for v in sequence]
    values[-1] += drift
    return values


def three_settings(phases_deg, amplitude=0.3, ref=0.5, ref_angle_deg=70.0, q_angle=90.0):
    vectors = [amplitude * cmath.exp(1j * math.radians(p)) for p in phases_deg]
    r_i = ref * cmath.exp(1j * math.radians(ref_angle_deg))
    r_q = r_i * cmath.exp(1j * math.radians(q_angle))
    return (detector_readings(vectors, 0), detector_readings(vectors, r_i),
            detector_readings(vectors, r_q)), vectors


def test_recovers_quadrant_states_exactly():
    (off, ref_i, ref_q), _ = three_settings([22.5, 112.5, 202.5, 292.5])
    assert recover.recover(off, ref_i, ref_q) == pytest.approx([0, 90, -180, -90], abs=1e-9)


def test_unequal_amplitudes_do_not_move_phases():
    (off, ref_i, ref_q), _ = three_settings([10, 50, 170])
    off2, ref_i2, ref_q2 = three_settings([10, 50, 170], amplitude=0.05)[0]
    assert recover.recover(off, ref_i, ref_q) == pytest.approx(recover.recover(off2, ref_i2, ref_q2), abs=1e-9)


def test_swapped_i_and_q_mirrors_the_phases():
    (off, ref_i, ref_q), _ = three_settings([0, 40, 100])
    assert recover.recover(off, ref_q, ref_i)[1] == pytest.approx(-40, abs=1e-9)


def test_phase_rms_against_ac():
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    recovered = recover.recover(off, ref_i, ref_q)
    ac = [v * cmath.exp(1j * math.radians(e)) for v, e in zip(vectors, [0, 3, -3, 6])]
    rms, errors = recover.phase_rms(recovered, ac)
    assert errors == pytest.approx([-3, 3, -6], abs=1e-9)
    assert rms == pytest.approx(math.sqrt((9 + 9 + 36) / 3))


def test_drift_is_largest_in_either_order():
    assert recover.drift_pct([[1, 1.02], [2, 2.05]], 1.0) == pytest.approx(5.0)
    assert recover.drift_pct([[2, 2.05], [1, 1.02]], 1.0) == pytest.approx(5.0)


def test_reference_not_above_off_is_refused():
    (off, ref_i, ref_q), _ = three_settings([0, 90])
    with pytest.raises(DataError, match="reference-alone"):
        recover.recover(off, off, ref_q)


def test_short_and_unequal_lists_are_refused():
    with pytest.raises(DataError):
        recover.recover([0, 1, 0], [1, 2, 1], [1, 2, 1])
    with pytest.raises(DataError):
        recover.recover([0, 1, 1, 0], [1, 2, 2, 1], [1, 2, 1])


def test_readings_take_each_periods_last_window():
    period = 2e-9
    t = numpy.linspace(0, 6e-9, 6001)
    v = numpy.floor(t / period)
    assert recover.readings(t, v, 0.0, period, 0.4e-9, 3) == pytest.approx([0, 1, 2], abs=2e-3)


def test_main_refuses_missing_files(tmp_path, capsys):
    with pytest.raises(SystemExit):
        recover.main(["--start", "4e-9", str(tmp_path)])
    assert capsys.readouterr().out == ""


def write_setting(path, readings_values, start=4.1e-9, period=2e-9, step=2e-12):
    """A detector output that holds each reading for one period, with the reading index beside it."""
    t = numpy.arange(0, start + len(readings_values) * period + step, step)
    index = numpy.floor((t - start) / period).astype(int)
    codes = numpy.where((index >= 0) & (index < len(readings_values)), index, 31)
    values = numpy.array(readings_values)[numpy.clip(index, 0, len(readings_values) - 1)]
    numpy.savetxt(path, numpy.column_stack([t, values, t, codes]))


def test_main_end_to_end(tmp_path, capsys):
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    for name, values in (("off", off), ("i", ref_i), ("q", ref_q)):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    for k, v in enumerate(vectors):
        shifted = v * cmath.exp(1j * math.radians(3 if k == 2 else 0))
        (tmp_path / f"testmode_ac_{k}.dat").write_text(f"9.4e10 {shifted.real} {shifted.imag}\n")
    recover.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "phase_err_2_deg = -3.0000" in printed
    assert f"phase_rms_deg = {math.sqrt(3):.4f}" in printed


def test_sequence_out_of_step_is_refused():
    times = [0, 1, 2, 3, 4, 5, 6]
    codes = [0, 31, 0, 1, 3, 3, 4]
    start = recover.sequence_start(times, codes)
    with pytest.raises(DataError, match="out of step"):
        recover.check_steps(times, codes, start, 1.0, 4)


def test_sequence_start_skips_the_settling_zero():
    assert recover.sequence_start([0, 1, 2, 3], [0, 31, 31, 0]) == 3
    with pytest.raises(DataError):
        recover.sequence_start([0, 1, 2], [0, 0, 0])
