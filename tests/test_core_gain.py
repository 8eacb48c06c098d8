import cmath
import math

import pytest

from cupel import core_gain
from test_states import write_states


def folder_with_gain(path, decibels, slope_db=0.0):
    """16 ideal states whose gain at 94 GHz is `decibels` on the mean, tilted by state."""
    path.mkdir()
    band = {}
    for f in range(90, 101):
        gains = []
        for k in range(16):
            level = decibels + slope_db * (k - 7.5)
            gains.append(10 ** (level / 20) * cmath.exp(1j * math.radians(22.5 * k)))
        band[f * 1e9] = gains
    write_states(path, band)
    return path


def test_loss_is_schematic_less_drawn(tmp_path):
    schematic = folder_with_gain(tmp_path / "schematic", 9.5, slope_db=0.1)
    drawn = folder_with_gain(tmp_path / "drawn", 8.0)
    result = core_gain.compare(schematic, drawn)
    assert result["mean_gain_schematic_db"] == pytest.approx(9.5, abs=1e-6)
    assert result["mean_gain_drawn_db"] == pytest.approx(8.0, abs=1e-6)
    assert result["drawn_core_loss_db"] == pytest.approx(1.5, abs=1e-6)
    # a drawn core with more gain shows as a negative loss
    assert core_gain.compare(drawn, schematic)["drawn_core_loss_db"] == pytest.approx(-1.5, abs=1e-6)


def test_prints_both_gains_and_the_loss(tmp_path, capsys):
    schematic = folder_with_gain(tmp_path / "schematic", 6.0)
    drawn = folder_with_gain(tmp_path / "drawn", 3.0)
    core_gain.main([str(schematic), str(drawn)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["mean_gain_schematic_db = 6.00", "mean_gain_drawn_db = 3.00", "drawn_core_loss_db = 3.00"]


def test_missing_state_fails(tmp_path):
    schematic = folder_with_gain(tmp_path / "schematic", 6.0)
    drawn = folder_with_gain(tmp_path / "drawn", 3.0)
    (drawn / "states_7.dat").unlink()
    with pytest.raises(SystemExit, match="states_7.dat: missing"):
        core_gain.main([str(schematic), str(drawn)])


def test_garbled_state_fails(tmp_path):
    schematic = folder_with_gain(tmp_path / "schematic", 6.0)
    drawn = folder_with_gain(tmp_path / "drawn", 3.0)
    (schematic / "states_2.dat").write_text("9.4e10 nan 0 9.4e10 0.1 0\n")
    with pytest.raises(SystemExit, match="core_gain"):
        core_gain.main([str(schematic), str(drawn)])


def test_missing_folder_fails(tmp_path):
    schematic = folder_with_gain(tmp_path / "schematic", 6.0)
    with pytest.raises(SystemExit, match="no such folder"):
        core_gain.main([str(schematic), str(tmp_path / "none")])
