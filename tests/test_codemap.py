import math

import pytest

from cupel import codemap
from cupel.data import DataError

FREQUENCIES = [90e9 + 1e9 * k for k in range(11)]


def linear_map(tilt_deg=0.0):
    """An ideal vector modulator: gain I + jQ, and a phase slope over the band."""
    gains = {}
    for i in codemap.CODES:
        for q in codemap.CODES:
            if i == 0 and q == 0:
                continue
            gains[(i, q)] = [complex(i, q) * complex(math.cos(math.radians(tilt_deg * (f - 94e9) / 1e9)),
                                                 math.sin(math.radians(tilt_deg * (f - 94e9) / 1e9)))
                             for f in FREQUENCIES]
    return gains


def write_map(folder, gains):
    for (i, q), sweep in gains.items():
        lines = [f"{f:.6e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(FREQUENCIES, sweep)]
        (folder / f"map_{i}_{q}.dat").write_text("\n".join(lines) + "\n")


def test_ideal_map_gives_the_ideal_linear_table():
    table, phase, gain = codemap.choose(FREQUENCIES, linear_map())
    # the floor of an ideal linear 3-bit DAC
    assert phase < 1.0 and gain < 0.5
    angles = [math.degrees(math.atan2(q, i)) for i, q in table]
    steps = [(angles[(k + 1) % 16] - angles[k]) % 360 for k in range(16)]
    assert all(15 < step < 30 for step in steps)


def test_a_common_phase_slope_moves_no_state():
    table, phase, _ = codemap.choose(FREQUENCIES, linear_map())
    tilted, tilted_phase, _ = codemap.choose(FREQUENCIES, linear_map(tilt_deg=3.0))
    assert tilted == table and tilted_phase == pytest.approx(phase, abs=1e-6)


def test_a_swapped_q_sign_reverses_the_rotation():
    gains = linear_map()
    swapped = {(i, q): gains[(i, -q)] for (i, q) in gains}
    table, _, _ = codemap.choose(FREQUENCIES, gains)
    mirrored, _, _ = codemap.choose(FREQUENCIES, swapped)
    assert [(i, -q) for i, q in mirrored] == table


def test_rtl_lines_match_the_case_syntax():
    lines = codemap.rtl_lines([(7, -1)] + [(0, 0)] * 15)
    assert lines[0] == "      4'd0: {i_code, q_code} = {4'sd7, -4'sd1};"


def test_load_reads_every_pair(tmp_path):
    write_map(tmp_path, linear_map())
    frequencies, gains = codemap.load(tmp_path)
    assert frequencies == FREQUENCIES and len(gains) == 224
    assert gains[(3, -2)][4] == pytest.approx(complex(3, -2))


def test_missing_pair_fails(tmp_path):
    write_map(tmp_path, linear_map())
    (tmp_path / "map_5_5.dat").unlink()
    with pytest.raises(DataError, match="missing"):
        codemap.load(tmp_path)


def test_garbled_pair_fails(tmp_path):
    write_map(tmp_path, linear_map())
    (tmp_path / "map_-2_4.dat").write_text("9.0e10 1.0\n")
    with pytest.raises(DataError):
        codemap.load(tmp_path)


def test_map_without_94_ghz_fails():
    gains = linear_map()
    shifted = [f + 0.5e9 for f in FREQUENCIES]
    with pytest.raises(DataError, match="94 GHz"):
        codemap.choose(shifted, gains)
