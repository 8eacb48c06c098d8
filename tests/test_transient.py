import cmath
import math

import numpy
import pytest

from cupel import function, tone
from cupel.data import DataError

F = 94e9
PERIOD = 2e-9


def waveform(phasors, start=0.4e-9, period=PERIOD, step=0.5e-12, offset=0.05):
    """States held one period each, each as a Re{A exp(j w t)} tone plus a DC offset."""
    t = numpy.arange(0, start + len(phasors) * period + step, step)
    index = numpy.clip(((t - start) // period).astype(int), 0, len(phasors) - 1)
    a = numpy.array(phasors)[index]
    return t, numpy.real(a * numpy.exp(2j * math.pi * F * t)) + offset


def test_phasor_recovers_amplitude_and_sign_of_phase():
    t, v = waveform([0.3 * cmath.exp(1j * math.radians(40))])
    p = tone.phasor(t, v, F, 1.5e-9, 2.4e-9)
    assert abs(p) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(cmath.phase(p)) == pytest.approx(40, abs=0.05)


def test_phasor_refuses_short_or_uncovered_window():
    t, v = waveform([1.0])
    with pytest.raises(DataError):
        tone.phasor(t, v, F, 1.0e-9, 1.02e-9)
    with pytest.raises(DataError):
        tone.phasor(t, v, F, 2.0e-9, 5.0e-9)
    with pytest.raises(DataError):
        tone.phasor(t[::40], v[::40], F, 1.0e-9, 2.0e-9)


def test_mean_value_of_a_step():
    t = [0, 1, 1.000001, 2]
    v = [0, 0, 1, 1]
    assert tone.mean_value(t, v, 0.5, 1.5) == pytest.approx(0.5, abs=1e-5)
    assert tone.mean_value(t, v, 1.5, 2.0) == pytest.approx(1.0)


def ideal_states(amplitude=0.2):
    return [amplitude * cmath.exp(1j * math.radians(10 + 22.5 * k)) for k in range(16)]


def test_function_counts_all_good_states():
    t, v = waveform(ideal_states())
    passed, errors, deviations = function.judge(function.state_phasors(t, v, F, 0.4e-9, PERIOD, 0.5e-9)[0])
    assert passed == 16
    assert max(abs(e) for e in errors) < 0.1


def test_function_rejects_a_state_twelve_degrees_off_and_one_at_half_amplitude_squared():
    states = ideal_states()
    states[4] *= cmath.exp(1j * math.radians(12))
    states[9] *= 10 ** (-3.5 / 20)
    t, v = waveform(states)
    passed, errors, deviations = function.judge(function.state_phasors(t, v, F, 0.4e-9, PERIOD, 0.5e-9)[0])
    assert passed == 14
    assert errors[4] == pytest.approx(12, abs=0.1)


def test_function_swapped_direction_fails_most_states():
    t, v = waveform([s.conjugate() for s in ideal_states()])
    passed, _, _ = function.judge(function.state_phasors(t, v, F, 0.4e-9, PERIOD, 0.5e-9)[0])
    assert passed <= 2


def test_function_main_refuses_missing_file(tmp_path, capsys):
    with pytest.raises(SystemExit):
        function.main(["--start", "0.4e-9", str(tmp_path)])
    assert capsys.readouterr().out == ""


def test_function_main_prints_count(tmp_path, capsys):
    t, v = waveform(ideal_states())
    numpy.savetxt(tmp_path / "function.dat", numpy.column_stack([t, v]))
    function.main(["--start", "0.4e-9", str(tmp_path)])
    assert "states_ok = 16" in capsys.readouterr().out


def test_residual_shows_a_second_tone_in_either_state():
    t, v = waveform(ideal_states())
    clean = function.state_phasors(t, v, F, 0.4e-9, PERIOD, 0.5e-9)[1]
    assert clean < 0.03
    # a 40 GHz oscillation at a tenth of the carrier's amplitude
    spur = 0.02 * numpy.cos(2 * math.pi * 40e9 * t)
    _, with_spur = function.state_phasors(t, v + spur, F, 0.4e-9, PERIOD, 0.5e-9)
    assert with_spur == pytest.approx(0.1, rel=0.15)
    late = numpy.where(t > 20e-9, spur, 0)
    assert function.state_phasors(t, v + late, F, 0.4e-9, PERIOD, 0.5e-9)[1] == pytest.approx(0.1, rel=0.15)
