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


def with_bias(settings, bias_i, bias_q):
    """Readings whose cross terms gain a share of each state's own reading, as a loaded output gives."""
    off, ref_i, ref_q = settings
    own = [value - off[0] for value in off]
    return (off, [value + bias_i * m for value, m in zip(ref_i, own)],
            [value + bias_q * m for value, m in zip(ref_q, own)])


def test_recovers_quadrant_states_exactly():
    (off, ref_i, ref_q), _ = three_settings([22.5, 112.5, 202.5, 292.5])
    phases, bias_i, bias_q, radius = recover.recover(off, ref_i, ref_q)
    assert phases == pytest.approx([0, 90, -180, -90], abs=1e-6)
    assert (bias_i, bias_q, radius) == pytest.approx((0, 0, 1), abs=1e-9)


def test_unequal_amplitudes_do_not_move_phases():
    (off, ref_i, ref_q), _ = three_settings([10, 50, 170])
    off2, ref_i2, ref_q2 = three_settings([10, 50, 170], amplitude=0.05)[0]
    assert recover.recover(off, ref_i, ref_q)[0] == pytest.approx(recover.recover(off2, ref_i2, ref_q2)[0], abs=1e-6)


def test_swapped_i_and_q_mirrors_the_phases():
    (off, ref_i, ref_q), _ = three_settings([0, 40, 100])
    assert recover.recover(off, ref_q, ref_i)[0][1] == pytest.approx(-40, abs=1e-6)


def test_bias_is_fitted_out_in_either_order():
    settings, _ = three_settings([22.5, 112.5, 202.5, 292.5])
    phases, bias_i, bias_q, _ = recover.recover(*with_bias(settings, -0.05, -0.02))
    assert phases == pytest.approx([0, 90, -180, -90], abs=1e-6)
    assert (bias_i, bias_q) == pytest.approx((-0.05, -0.02), abs=1e-9)
    _, bias_i, bias_q, _ = recover.recover(*with_bias(settings, -0.02, -0.05))
    assert (bias_i, bias_q) == pytest.approx((-0.02, -0.05), abs=1e-9)


def test_unfitted_recovery_reads_the_bias_as_phase():
    settings, _ = three_settings([22.5, 112.5, 202.5, 292.5])
    phases = recover.recover(*with_bias(settings, -0.05, -0.05), fit=False)[0]
    assert max(abs(p - e) for p, e in zip(phases, [0, 90, -180, -90])) > 1


def test_fit_needs_three_states():
    with pytest.raises(DataError, match="three"):
        recover.fit_circle([1.0, 0.0], [0.0, 1.0], [1.0, 1.0], [1.0, 1.0])


def test_state_below_zero_code_is_refused():
    (off, ref_i, ref_q), _ = three_settings([0, 90, 180])
    off[2] = off[0] - 1e-3
    with pytest.raises(DataError, match="not above"):
        recover.recover(off, ref_i, ref_q)


def test_phase_rms_against_ac():
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    recovered = recover.recover(off, ref_i, ref_q)[0]
    ac = [v * cmath.exp(1j * math.radians(e)) for v, e in zip(vectors, [0, 3, -3, 6])]
    rms, errors = recover.phase_rms(recovered, ac)
    assert errors == pytest.approx([-3, 3, -6], abs=1e-9)
    assert rms == pytest.approx(math.sqrt((9 + 9 + 36) / 3))


def test_drift_is_largest_in_either_order():
    assert recover.drift_pct([[1, 1.02], [2, 2.05]], 1.0) == pytest.approx(5.0)
    assert recover.drift_pct([[2, 2.05], [1, 1.02]], 1.0) == pytest.approx(5.0)


def test_reference_not_above_off_is_refused():
    (off, ref_i, ref_q), _ = three_settings([0, 90, 180])
    with pytest.raises(DataError, match="reference-alone"):
        recover.recover(off, off, ref_q)


def test_short_and_unequal_lists_are_refused():
    with pytest.raises(DataError):
        recover.recover([0, 1, 1, 0], [1, 2, 2, 1], [1, 2, 2, 1])
    with pytest.raises(DataError):
        recover.recover([0, 1, 1, 1, 0], [1, 2, 2, 2, 1], [1, 2, 2, 1])


def test_readings_take_each_periods_last_window():
    period = 2e-9
    t = numpy.linspace(0, 6e-9, 6001)
    v = numpy.floor(t / period)
    assert recover.readings(t, v, 0.0, period, 0.4e-9, 3) == pytest.approx([0, 1, 2], abs=2e-3)


def test_main_refuses_missing_files(tmp_path, capsys):
    with pytest.raises(SystemExit):
        recover.main(["--start", "4e-9", str(tmp_path)])
    assert capsys.readouterr().out == ""


def write_setting(path, readings_values, start=4.1e-9, period=2e-9, step=2e-12, delay=0.3e-9):
    """A detector output that holds each reading for one period, with the reading index beside it.

    The output moves `delay` after the index, as the DAC codes do after the clock.
    """
    t = numpy.arange(0, start + len(readings_values) * period + delay + step, step)
    index = numpy.floor((t - start) / period).astype(int)
    codes = numpy.where((index >= 0) & (index < len(readings_values)), index, 31)
    held = numpy.floor((t - start - delay) / period).astype(int)
    values = numpy.array(readings_values)[numpy.clip(held, 0, len(readings_values) - 1)]
    numpy.savetxt(path, numpy.column_stack([t, values, t, codes]))


def write_ac(folder, vectors, feedthrough=0.02, ref=0.5, ref_angle_deg=70.0, shift_deg=(0, 0, 3, 0)):
    """AC phasors of the states, and of both codes at zero with the reference off, from I and from Q."""
    for k, v in enumerate(vectors):
        shifted = v * cmath.exp(1j * math.radians(shift_deg[k]))
        (folder / f"testmode_ac_{k}.dat").write_text(f"9.4e10 {shifted.real} {shifted.imag}\n")
    scale = sum(abs(v) for v in vectors) / len(vectors)
    f = feedthrough * scale * cmath.exp(1j * 0.4)
    r_i = ref * scale * cmath.exp(1j * math.radians(ref_angle_deg))
    for name, value in (("off", f), ("i", f + r_i), ("q", f + 1j * r_i)):
        (folder / f"testmode_ac_zero_{name}.dat").write_text(f"9.4e10 {value.real} {value.imag}\n")


def test_main_end_to_end(tmp_path, capsys):
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    for name, values in (("off", off), ("i", ref_i), ("q", ref_q)):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    write_ac(tmp_path, vectors)
    recover.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "phase_err_2_deg = -3.0000" in printed
    assert f"phase_rms_deg = {math.sqrt(3):.4f}" in printed
    assert "feedthrough_pct = 2.0000" in printed
    assert "reference_i_share = 0.5000" in printed
    assert "reference_quadrature_deg = 90.0000" in printed
    assert "zero_drift_pct = 0.0000" in printed


def test_drift_scales_by_state_and_by_reference(tmp_path):
    vectors = [0.3 * cmath.exp(1j * math.radians(p)) for p in (22.5, 112.5, 202.5, 292.5)]
    r_i = 0.5 * cmath.exp(1j * math.radians(70.0))
    settings = (detector_readings(vectors, 0, drift=0.01), detector_readings(vectors, r_i, drift=-0.002),
                detector_readings(vectors, 1j * r_i))
    for name, values in zip(("off", "i", "q"), settings):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    write_ac(tmp_path, vectors)
    result = recover.figures(tmp_path, 4)
    # 0.01 against a state's own 0.8 * 0.3^2 = 0.072, and against the reference's 0.8 * 0.5^2 = 0.2
    assert result["zero_drift_pct"] == pytest.approx(100 * 0.01 / 0.072, rel=1e-3)
    assert result["zero_drift_ref_pct"] == pytest.approx(5.0, rel=1e-3)


def test_missing_zero_code_run_is_refused(tmp_path):
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    for name, values in (("off", off), ("i", ref_i), ("q", ref_q)):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    write_ac(tmp_path, vectors)
    (tmp_path / "testmode_ac_zero_q.dat").unlink()
    with pytest.raises(DataError, match="missing"):
        recover.figures(tmp_path, 4)


def test_reference_figures_known_answers():
    states = [2 * cmath.exp(1j * a) for a in (0.1, 1.7, 3.2, 4.8)]
    f = 0.03 * 2
    r_i = 0.8 * cmath.exp(1j * 1.1)
    result = recover.reference_figures(states, f, f + r_i, f + 1j * r_i)
    assert result["feedthrough_pct"] == pytest.approx(3.0)
    assert result["reference_i_share"] == pytest.approx(0.4)
    assert result["reference_q_share"] == pytest.approx(0.4)
    assert result["reference_quadrature_deg"] == pytest.approx(90.0)


def test_reference_quadrature_sign_follows_order():
    states = [1.0, 1j]
    result = recover.reference_figures(states, 0, 0.5, -0.5j)
    assert result["reference_quadrature_deg"] == pytest.approx(-90.0)
    result = recover.reference_figures(states, 0, -0.5j, 0.5)
    assert result["reference_quadrature_deg"] == pytest.approx(90.0)


def test_reference_figures_refuse_a_missing_reference():
    with pytest.raises(DataError, match="zero"):
        recover.reference_figures([1.0, 1j], 0.01, 0.01, 0.3)


def test_read_phasor_refuses_garbled_and_long_files(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("9.4e10 0.5 x\n")
    with pytest.raises(DataError, match="not a number"):
        recover.read_phasor(path)
    path.write_text("9.4e10 0.5 0.1\n9.5e10 0.5 0.1\n")
    with pytest.raises(DataError, match="one"):
        recover.read_phasor(path)


def test_window_changes_see_a_ramp():
    t = numpy.linspace(0, 4e-9, 4001)
    v = numpy.where(t <= 2e-9, 1.0, 2.0 + 1e8 * (t - 2e-9))
    changes = recover.window_changes(t, v, 0.0, 2e-9, 0.4e-9, 2)
    assert changes[0] == pytest.approx(0, abs=1e-9)
    assert changes[1] == pytest.approx(0.02, rel=1e-3)


def test_settle_pct_takes_the_worst_share_in_either_order():
    series = {"off": [0.0, 1.0, 0.5, 0.0], "i": [0.0, 2.0, 1.0, 0.0]}
    changes = {"off": [0.0, 0.01, 0.0, 0.0], "i": [0.0, 0.0, 0.06, 0.0]}
    assert recover.settle_pct(series, changes) == pytest.approx(3.0)
    swapped = {"off": [0.0, 2.0, 1.0, 0.0], "i": [0.0, 1.0, 0.5, 0.0]}
    swapped_changes = {"off": [0.0, 0.0, 0.06, 0.0], "i": [0.0, 0.01, 0.0, 0.0]}
    assert recover.settle_pct(swapped, swapped_changes) == pytest.approx(3.0)


def test_settle_pct_refuses_flat_readings():
    with pytest.raises(DataError, match="equals"):
        recover.settle_pct({"off": [1.0, 1.0]}, {"off": [0.0, 0.0]})


def test_zero_settle_reads_the_first_window(tmp_path, capsys):
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    for name, values in (("off", off), ("i", ref_i), ("q", ref_q)):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    write_ac(tmp_path, vectors)
    path = tmp_path / "testmode_i.dat"
    data = numpy.loadtxt(path)
    power = ref_i[0] - off[0]
    late = (data[:, 0] > 4.1e-9 + 1.8e-9) & (data[:, 0] < 4.1e-9 + 2e-9)
    data[late, 1] += 0.05 * power
    numpy.savetxt(path, data)
    result = recover.figures(tmp_path, 4)
    assert result["zero_settle_pct"] == pytest.approx(5.0, rel=0.05)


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


@pytest.mark.parametrize("bad", [math.nan, math.inf])
@pytest.mark.parametrize("setting", [0, 1, 2])
def test_non_finite_readings_in_memory_are_refused(bad, setting):
    settings, _ = three_settings([22.5, 112.5, 202.5, 292.5])
    settings = [list(values) for values in settings]
    settings[setting][2] = bad
    with pytest.raises(DataError):
        recover.recover(*settings)


def test_non_finite_phases_and_phasors_are_refused():
    with pytest.raises(DataError):
        recover.phase_rms([0.0, math.nan], [1 + 0j, 1j])
    with pytest.raises(DataError):
        recover.phase_rms([0.0, 90.0], [1 + 0j, complex(math.inf, 0)])
    with pytest.raises(DataError):
        recover.reference_figures([1 + 0j, complex(0, math.nan)], 0.01, 0.5, 0.5j)


def test_non_finite_waveform_is_refused():
    times = [n * 1e-11 for n in range(200)]
    values = [1.0] * 200
    assert recover.readings(times, values, 0, 4e-10, 2e-10, 3) == pytest.approx([1.0] * 3)
    values[30] = math.nan
    with pytest.raises(DataError):
        recover.readings(times, values, 0, 4e-10, 2e-10, 3)


def test_unrecoverable_readings_leave_the_phase_out_but_keep_the_ac_figures(tmp_path, capsys):
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    off = list(off)
    off[1] = off[0] - 0.01
    for name, values in (("off", off), ("i", ref_i), ("q", ref_q)):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    write_ac(tmp_path, vectors)
    result = recover.figures(tmp_path, 4)
    assert "not above" in result["recovery_failed"]
    assert "phase_rms_deg" not in result and "zero_drift_pct" not in result
    assert result["feedthrough_pct"] == pytest.approx(2.0)
    recover.report(result)
    printed = capsys.readouterr().out
    assert "# recovery failed: state reading 1 is not above the zero-code reading" in printed
    assert "phase_rms_deg" not in printed
    with pytest.raises(SystemExit):
        recover.main([str(tmp_path)])


def test_garbled_readings_still_raise(tmp_path):
    (off, ref_i, ref_q), vectors = three_settings([22.5, 112.5, 202.5, 292.5])
    for name, values in (("off", off), ("i", ref_i), ("q", ref_q)):
        write_setting(tmp_path / f"testmode_{name}.dat", values)
    write_ac(tmp_path, vectors)
    (tmp_path / "testmode_q.dat").write_text("0 1 0\n")
    with pytest.raises(DataError):
        recover.figures(tmp_path, 4)
