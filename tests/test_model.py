"""Model bench: the fits, the deck edits and the test-mode recovery on known answers."""

import cmath
import math

import numpy
import pytest

from conftest import CASES
from cupel import model, model_fit
from cupel.data import DataError

FREQS = [90e9 + k * 1e9 for k in range(11)]
DENOMINATOR = [0.8, 1.5]
NUMERATOR_I = [0.3, 0.2]
NUMERATOR_Q = [0.1, -0.4]


def response(denominator, numerator):
    return list(model_fit.evaluate(denominator, numerator, FREQS))


# rational fits

def test_shared_denominator_recovered():
    denominator, numerators = model_fit.fit_rational(
        FREQS, [response(DENOMINATOR, NUMERATOR_I), response(DENOMINATOR, NUMERATOR_Q)], 1)
    assert denominator == pytest.approx(DENOMINATOR, abs=1e-6)
    assert numerators[0] == pytest.approx(NUMERATOR_I, abs=1e-6)
    assert numerators[1] == pytest.approx(NUMERATOR_Q, abs=1e-6)


def test_value_at_centre():
    gain = response(DENOMINATOR, NUMERATOR_I)[FREQS.index(94e9)]
    assert gain == pytest.approx((0.3 + 0.2j) / (1 + 0.8j - 1.5), abs=1e-12)


def test_unstable_denominator_fails():
    with pytest.raises(DataError):
        model_fit.fit_rational(FREQS, [response([-0.8, 1.5], NUMERATOR_I)], 1)


def test_fit_refuses_nan_and_short_input():
    broken = response(DENOMINATOR, NUMERATOR_I)
    broken[3] = complex(math.nan, 0)
    with pytest.raises(DataError):
        model_fit.fit_rational(FREQS, [broken], 1)
    with pytest.raises(DataError):
        model_fit.fit_rational(FREQS, [response(DENOMINATOR, NUMERATOR_I)[:-1]], 1)
    with pytest.raises(DataError):
        model_fit.fit_rational(FREQS[:2], [[1, 1]], 1)
    with pytest.raises(DataError):
        model_fit.fit_rational(FREQS, [], 1)


@pytest.mark.parametrize("bad", [0, 1])
def test_worst_error_found_in_either_response(bad):
    responses = [response(DENOMINATOR, NUMERATOR_I), response(DENOMINATOR, NUMERATOR_I)]
    responses[bad] = [value * 1.02 for value in responses[bad]]
    error = model_fit.worst_error_pct(DENOMINATOR, [NUMERATOR_I, NUMERATOR_I], FREQS, responses)
    largest = max(abs(value) for value in responses[bad])
    expected = 100 * max(abs(value) * 0.02 / 1.02 for value in responses[bad]) / largest
    assert error == pytest.approx(expected, rel=1e-9)


def test_stability_test():
    assert model_fit.stable([0.8, 1.5])
    assert not model_fit.stable([-0.8, 1.5])
    assert not model_fit.stable([0.8, -1.5])


# input impedance

def test_series_rlc_recovered():
    omega = 2 * math.pi * numpy.array(FREQS)
    impedance = 40 + 1j * omega * 50e-12 + 1 / (1j * omega * 100e-15)
    s11 = (impedance - 50) / (impedance + 50)
    resistance, inductance, capacitance = model_fit.input_impedance(FREQS, s11)
    assert resistance == pytest.approx(40, rel=1e-9)
    assert inductance == pytest.approx(50e-12, rel=1e-6)
    assert capacitance == pytest.approx(100e-15, rel=1e-6)


def test_active_input_fails():
    with pytest.raises(DataError):
        model_fit.input_impedance(FREQS, [1.2] * len(FREQS))


# detector

def detector_waveform(gain, offset, levels=(0.0, 5e-3, 10e-3)):
    # levels change 50 ps after each whole nanosecond, outside the reading windows
    times = numpy.arange(0, 3e-9, 0.5e-12)
    amplitude = numpy.array(levels)[numpy.clip(((times - 0.05e-9) // 1e-9).astype(int), 0, 2)]
    pins = amplitude * numpy.sin(2 * math.pi * 94e9 * times)
    reading = offset + gain * amplitude ** 2 / 2
    return times, reading, pins


def test_detector_gain_and_offset():
    times, reading, pins = detector_waveform(14.0, -2e-4)
    gain, offset, law = model_fit.detector(times, reading, pins, model.DETECTOR_WINDOWS)
    assert gain == pytest.approx(14.0, rel=2e-3)
    assert offset == pytest.approx(-2e-4, abs=1e-9)
    assert law < 0.5


def test_detector_without_tone_or_with_falling_reading_fails():
    times, reading, pins = detector_waveform(14.0, 0, levels=(0, 0, 0))
    with pytest.raises(DataError):
        model_fit.detector(times, reading, pins, model.DETECTOR_WINDOWS)
    times, reading, pins = detector_waveform(-14.0, 0)
    with pytest.raises(DataError):
        model_fit.detector(times, reading, pins, model.DETECTOR_WINDOWS)
    with pytest.raises(DataError):
        model_fit.detector(times[:100], reading[:100], pins[:100], model.DETECTOR_WINDOWS)


# bench files and deck edits

def test_read_points_known_and_garbled():
    freqs, (s11, vi, vq) = model.read_points(CASES / "model_frontend_known.dat", 3)
    assert freqs == pytest.approx(FREQS)
    assert vi == pytest.approx(response(DENOMINATOR, NUMERATOR_I), abs=1e-9)
    assert vq == pytest.approx(response(DENOMINATOR, NUMERATOR_Q), abs=1e-9)
    for name in ("model_frontend_nan.dat", "model_frontend_short_row.dat", "model_missing.dat"):
        with pytest.raises(DataError):
            model.read_points(CASES / name, 3)


def test_echoed_value():
    assert model.echoed(CASES / "model_tau_known.txt", "filter_tau") == pytest.approx(62.107e-12)
    for name in ("model_tau_garbled.txt", "model_tau_twice.txt", "model_missing.txt"):
        with pytest.raises(DataError):
            model.echoed(CASES / name, "filter_tau")


def test_code_table_matches_the_state_table():
    table = model.code_table(model.CODETABLE.read_text())
    # in the RTL's table state 1 is I +7, Q +2 and state 12 is I 0, Q -7
    assert [table[bit][1] for bit in model.BITS] == [1, 1, 1, 0, 0, 1, 0, 0]
    assert [table[bit][12] for bit in model.BITS] == [0, 0, 0, 0, 1, 1, 1, 1]


def test_code_table_with_a_short_row_fails():
    text = model.CODETABLE.read_text().replace("set table_q_neg = ( 0 ", "set table_q_neg = ( ")
    assert text != model.CODETABLE.read_text()
    with pytest.raises(DataError):
        model.code_table(text)


def test_transistor_deck_runs_94_ghz_only():
    deck = model.transistor_deck(model.BENCHES.joinpath("states.sp").read_text(), "h.spice", "c.spice", "s.spice")
    assert "ac lin 1 94e9 94e9" in deck
    assert "ac lin 11" not in deck
    assert 'set name = "transistor_{$&k}.dat"' in deck
    assert deck.count("optran 1 1 1 0 0 0") == 2
    with pytest.raises(DataError):
        model.transistor_deck("title\nac lin 21 90e9 100e9\n", "h.spice", "c.spice", "s.spice")


def test_sequence_edges():
    table = {bit: [0] * 16 for bit in model.BITS}
    table["q_neg"][3] = 1
    lines = model.sequence_controls(table)
    pwl = [line for line in lines.splitlines() if line.startswith("vq_neg ")][0]
    rise = model.START_S + 4 * model.PERIOD_S
    fall = model.START_S + 5 * model.PERIOD_S
    assert f"{rise:.6e} {{0*vddd}} {rise + model.EDGE_S:.6e} {{1*vddd}}" in pwl
    assert f"{fall:.6e} {{1*vddd}} {fall + model.EDGE_S:.6e} {{0*vddd}}" in pwl
    steady = [line for line in lines.splitlines() if line.startswith("vi_mag2 ")][0]
    assert steady == "vi_mag2 i_mag2_source 0 pwl(0 0)"


# test-mode recovery of the model's readings

def write_sequence(folder, phasors, references, gain=2.0, offset=1e-3):
    """Detector waveforms of the three reference settings, one level per reading period.

    Each level starts 0.5 ns into its period, as the codes reach the DACs late.
    """
    times = numpy.arange(0, model.START_S + model.READINGS * model.PERIOD_S + 1e-12, 10e-12)
    for setting, reference in enumerate(references):
        levels = [0j] + list(phasors) + [0j]
        start = model.START_S + 0.5e-9
        index = numpy.clip(((times - start) // model.PERIOD_S).astype(int), -1, model.READINGS - 1)
        values = [offset + gain * abs((levels[n] if n >= 0 else 0) + reference) ** 2 for n in index]
        rows = "\n".join(f"{t:.6e} {v:.12e}" for t, v in zip(times, values))
        (folder / f"model_testmode_{setting}.dat").write_text(rows + "\n")


def state_phasors(errors_deg):
    return [cmath.rect(1.0, math.radians(22.5 * k + e)) for k, e in enumerate(errors_deg)]


def test_testmode_recovers_known_phases(tmp_path):
    phasors = state_phasors([0.0] + [4.0 * (-1) ** k for k in range(1, 16)])
    reference = cmath.rect(0.5, math.radians(10))
    write_sequence(tmp_path, phasors, [0, reference, 1j * reference])
    assert model.testmode_rms(tmp_path, phasors) == pytest.approx(0, abs=1e-6)

    # AC phases 3 degrees off on every odd state
    shifted = [p * cmath.rect(1, math.radians(3 if k % 2 else 0)) for k, p in enumerate(phasors)]
    assert model.testmode_rms(tmp_path, shifted) == pytest.approx(3 * math.sqrt(8 / 15), rel=1e-6)


def test_testmode_with_swapped_references_fails_the_figure(tmp_path):
    phasors = state_phasors([0.0] * 16)
    reference = cmath.rect(0.5, math.radians(10))
    write_sequence(tmp_path, phasors, [0, 1j * reference, reference])
    assert model.testmode_rms(tmp_path, phasors) > 20


def test_testmode_with_a_missing_run_fails(tmp_path):
    phasors = state_phasors([0.0] * 16)
    write_sequence(tmp_path, phasors, [0, 0.5, 0.5j])
    (tmp_path / "model_testmode_2.dat").unlink()
    with pytest.raises(DataError):
        model.testmode_rms(tmp_path, phasors)


# compression knee

def test_knee_recovered():
    volts = numpy.linspace(-0.3, 0.3, 61)
    knee, full = model_fit.knee(volts, 5e-3 * numpy.tanh(volts / 0.08))
    assert knee == pytest.approx(0.08, rel=1e-3)
    assert full == pytest.approx(5e-3, rel=1e-3)


def test_knee_refuses_reversed_or_one_sided_or_nan_transfer():
    volts = numpy.linspace(-0.3, 0.3, 61)
    with pytest.raises(DataError):
        model_fit.knee(volts, -5e-3 * numpy.tanh(volts / 0.08))
    with pytest.raises(DataError):
        model_fit.knee(volts[31:], 5e-3 * numpy.tanh(volts[31:] / 0.08))
    currents = 5e-3 * numpy.tanh(volts / 0.08)
    currents[10] = math.nan
    with pytest.raises(DataError):
        model_fit.knee(volts, currents)


def test_corner_lines_keep_parameters_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.lib /kit/cornerHBT.lib hbt_typ\n.option seed=1\n.temp 27\n"
                      ".param vdd=2.5\n.param vddd=1.2\n")
    assert model.corner_lines(header) == ".temp 27\n.param vdd=2.5\n.param vddd=1.2"
    header.write_text(".temp 27\n.param vdd=2.5\n")
    with pytest.raises(DataError):
        model.corner_lines(header)
