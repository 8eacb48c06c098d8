import math

import numpy
import pytest

from conftest import CASES
from cupel import drive, noise
from cupel.data import DataError


def test_noise_factor_at_290_kelvin():
    assert noise.noise_factor(2.0, 1.0, 290.0) == pytest.approx(4.0)


def test_source_referred_to_290_kelvin_when_hot():
    # at 358 K the source's own noise is 358/290 above its 290 K value
    assert noise.noise_factor(2.0, 1.0, 358.0) == pytest.approx(1 + 3 * 358 / 290)


def test_total_below_source_is_refused():
    with pytest.raises(DataError):
        noise.noise_factor(0.5, 1.0, 290.0)


def test_known_contributions_and_shares():
    values = noise.read_contributions(CASES / "noise_known.txt")
    assert 10 * math.log10(noise.noise_factor(values[noise.TOTAL], values[noise.SOURCE], 290.0)) == \
        pytest.approx(10 * math.log10(4.0))
    shares = noise.shares(values, ["xlna", "xvm"])
    assert shares["xlna"] == pytest.approx(100 / 3)
    assert shares["xvm"] == pytest.approx(200 / 3)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_nan.txt", "noise_no_source.txt", "absent.txt"])
def test_bad_noise_files_are_refused(case):
    with pytest.raises(DataError):
        noise.read_contributions(CASES / case)


def test_noise_main_needs_temperature(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        noise.main(["--states", "1", str(CASES)])
    assert capsys.readouterr().out == ""


def test_available_power_of_one_volt_peak():
    # 1 V peak open circuit into 50 ohm: 1 / (8 * 50) W = 2.5 mW
    assert drive.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5))


def test_p1db_between_levels():
    assert drive.p1db([-40, -35, -30, -25, -20], [20, 20, 19.5, 18.5, 16]) == pytest.approx(-27.5)


def test_p1db_exact_interpolation():
    assert drive.p1db([-40, -30, -20], [20.0, 19.5, 18.5]) == pytest.approx(-25.0)


def test_p1db_needs_compression_and_rising_levels():
    with pytest.raises(DataError):
        drive.p1db([-40, -30, -20], [20, 20, 19.5])
    with pytest.raises(DataError):
        drive.p1db([-30, -40, -20], [20, 19, 18])


def test_drive_main_refuses_missing_levels(tmp_path, capsys):
    with pytest.raises(SystemExit):
        drive.main(["--levels", "0.01,0.1", "--window", "1e-9", "2e-9", str(tmp_path)])
    assert capsys.readouterr().out == ""


def test_drive_main_on_a_compressing_tone(tmp_path, capsys):
    t = numpy.arange(0, 3e-9, 0.5e-12)
    amplitudes = [0.001, 0.01, 0.03, 0.1]
    for n, a in enumerate(amplitudes):
        out = 10 * a / (1 + (a / 0.05) ** 2)
        numpy.savetxt(tmp_path / f"drive_{n}.dat",
                      numpy.column_stack([t, out * numpy.cos(2 * math.pi * 94e9 * t)]))
    drive.main(["--levels", ",".join(map(str, amplitudes)), "--window", "1e-9", "2e-9", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "p1db_dbm" in printed
    gain = float(printed.split("small_signal_gain_db = ")[1].split()[0])
    # 10 V/V into 100 ohm from a 50 ohm source: 10*log10(100 * 8 * 50 / 200) = 23 dB
    assert gain == pytest.approx(10 * math.log10(100 * 400 / 200), abs=0.01)


def test_drive_length_check_compares_the_repeated_level(tmp_path, capsys):
    t = numpy.arange(0, 3e-9, 0.5e-12)
    amplitudes = [0.001, 0.01, 0.03, 0.1]
    for n, a in enumerate(amplitudes):
        out = 10 * a / (1 + (a / 0.05) ** 2)
        numpy.savetxt(tmp_path / f"drive_{n}.dat", numpy.column_stack([t, out * numpy.cos(2 * math.pi * 94e9 * t)]))
    # the repeat of level 2 comes out 0.5 dB higher
    out = 10 * 0.03 / (1 + (0.03 / 0.05) ** 2) * 10 ** (0.5 / 20)
    numpy.savetxt(tmp_path / "drive_long.dat", numpy.column_stack([t, out * numpy.cos(2 * math.pi * 94e9 * t)]))
    drive.main(["--levels", ",".join(map(str, amplitudes)), "--window", "1e-9", "2e-9",
                "--long-window", "1.5e-9", "2.5e-9", "--long-level", "2", str(tmp_path)])
    assert "length_check_db = 0.500" in capsys.readouterr().out


def test_block_is_the_outermost_instance_in_either_order():
    name = "n.xcupel.xvm.xlna.nsg13_hv_nmos"
    assert noise.block_of(name, ["xlna", "xvm"]) == "xvm"
    assert noise.block_of(name, ["xvm", "xlna"]) == "xvm"
    assert noise.block_of("q.xcupel.xlna.xq1.qnpn13g2", ["xvm", "xlna"]) == "xlna"
    assert noise.block_of("rsomething", ["xvm"]) == "other"


def test_corner_temperature_from_the_limits_file():
    assert noise.corner_temperature("slow_hot") == 85
    assert noise.corner_temperature("slow_cold") == -40
    assert noise.corner_temperature("typical") == 27


def test_corner_temperature_refuses_an_unknown_corner_or_file(tmp_path):
    with pytest.raises(DataError):
        noise.corner_temperature("nokit_hot")
    with pytest.raises(DataError):
        noise.corner_temperature("typical", tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"typical\"\n")
    with pytest.raises(DataError):
        noise.corner_temperature("typical", garbled)
