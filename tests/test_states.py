import cmath
import math

import pytest

from conftest import CASES
from cupel import states
from cupel.data import DataError


def ideal(amplitude=1.0, offset_deg=30.0):
    return [amplitude * cmath.exp(1j * math.radians(offset_deg + 22.5 * k)) for k in range(16)]


def write_states(folder, gains_by_frequency, s11=0.1):
    for k in range(16):
        lines = []
        for frequency, gains in gains_by_frequency.items():
            g = gains[k]
            lines.append(f"{frequency:.6e} {g.real:.9e} {g.imag:.9e} {frequency:.6e} {s11:.6e} 0.0")
        (folder / f"states_{k}.dat").write_text("\n".join(lines) + "\n")


def band(gains_at_94, others):
    return {f * 1e9: (gains_at_94 if f == 94 else others) for f in range(90, 101)}


def test_ideal_states_have_no_error():
    assert states.rms_phase_error(ideal()) == pytest.approx(0, abs=1e-9)
    assert states.rms_gain_error(ideal()) == pytest.approx(0, abs=1e-9)


def test_one_state_eight_degrees_off_gives_two_degrees_rms():
    gains = ideal()
    gains[3] *= cmath.exp(1j * math.radians(8))
    assert states.rms_phase_error(gains) == pytest.approx(2.0, rel=1e-6)


def test_reversed_rotation_is_an_error():
    gains = [g.conjugate() for g in ideal(offset_deg=0)]
    assert states.rms_phase_error(gains) > 60


def test_wrap_counts_short_way_round():
    gains = ideal()
    gains[15] *= cmath.exp(1j * math.radians(170))
    errors = states.phase_errors(gains)
    assert errors[15] == pytest.approx(170, abs=1e-6)
    gains[15] *= cmath.exp(1j * math.radians(20))
    assert states.phase_errors(gains)[15] == pytest.approx(-170, abs=1e-6)


def test_gain_error_plus_minus_one_db():
    gains = [g * 10 ** ((1 if k % 2 else -1) / 20) for k, g in enumerate(ideal())]
    assert states.rms_gain_error(gains) == pytest.approx(1.0, rel=1e-6)


def test_band_figures_take_the_worst_frequency_in_either_order(tmp_path):
    worse = ideal()
    worse[5] *= cmath.exp(1j * math.radians(16))
    for first, second in ((ideal(), worse), (worse, ideal())):
        gains = {f * 1e9: (first if f < 95 else second) for f in range(90, 101)}
        write_states(tmp_path, gains)
        result = states.figures(states.load(tmp_path))
        assert result["rms_phase_deg"] == pytest.approx(4.0, rel=1e-5)


def test_mean_gain_and_s11(tmp_path):
    write_states(tmp_path, band(ideal(amplitude=2.0), ideal(amplitude=0.5)), s11=0.25)
    result = states.figures(states.load(tmp_path))
    assert result["mean_gain_db"] == pytest.approx(20 * math.log10(2.0), rel=1e-6)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.25), rel=1e-6)
    assert result["rms_gain_db"] == pytest.approx(0, abs=1e-6)


def test_sweep_must_cover_band(tmp_path):
    write_states(tmp_path, {f * 1e9: ideal() for f in range(92, 101)})
    with pytest.raises(DataError, match="90 to 100"):
        states.figures(states.load(tmp_path))


def test_missing_state_file(tmp_path):
    write_states(tmp_path, band(ideal(), ideal()))
    (tmp_path / "states_7.dat").unlink()
    with pytest.raises(DataError, match="missing"):
        states.load(tmp_path)


@pytest.mark.parametrize("case", ["garbled_6col.dat", "nan_6col.dat", "short_6col.dat", "ragged_6col.dat"])
def test_bad_files_are_refused(case):
    with pytest.raises(DataError):
        states.read_state(CASES / case)


def test_main_prints_nothing_on_bad_input(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        states.main([str(tmp_path)])
    assert "states:" in str(stop.value.code)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_gains_in_memory_are_refused(bad):
    for value in (complex(bad, 0), complex(0, bad)):
        gains = ideal()
        gains[7] = value
        with pytest.raises(DataError):
            states.rms_phase_error(gains)
        with pytest.raises(DataError):
            states.rms_gain_error(gains)


def test_non_finite_sweep_in_memory_is_refused():
    sweep = [[(f * 1e9, g, 0.1 + 0j) for f in range(90, 101)] for g in ideal()]
    assert states.figures(sweep)["rms_phase_deg"] == pytest.approx(0, abs=1e-9)
    sweep[4][3] = (93e9, complex(math.nan, 0), 0.1 + 0j)
    with pytest.raises(DataError):
        states.figures(sweep)
    sweep[4][3] = (93e9, 1 + 0j, complex(math.inf, 0))
    with pytest.raises(DataError):
        states.figures(sweep)


def test_mean_gain_above_the_typical_nominal(tmp_path, capsys):
    write_states(tmp_path, band(ideal(amplitude=2.0), ideal(amplitude=0.5)))
    states.main(["--typical-nominal", "4.0", str(tmp_path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["mean_gain_over_typical_db"]) == pytest.approx(20 * math.log10(2.0) - 4.0, abs=1e-4)
    states.main(["--typical-nominal", "8.0", str(tmp_path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["mean_gain_over_typical_db"]) == pytest.approx(20 * math.log10(2.0) - 8.0, abs=1e-4)
    assert float(lines["mean_gain_over_typical_db"]) < 0
