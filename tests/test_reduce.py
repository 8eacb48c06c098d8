import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import reduce  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def fields(line):
    return dict(field.split("=", 1) for field in line.split() if "=" in field)


def test_units_merge_and_dummy_drops():
    text, merged, dropped = reduce.reduce((CASES / "extracted_units.spice").read_text())
    found = devices(text)
    assert (merged, dropped) == (2, 1)
    assert sorted(found) == ["X1", "X4", "X5"]
    unit = fields(found["X1"])
    assert float(unit["w"]) == pytest.approx(13.5e-6)
    assert unit["ng"] == "3"
    # the mirrored unit is turned round, so every 2p side lands on gnd, the drain as written
    assert found["X1"].split()[1:4] == ["gnd", "bias", "n1"]
    assert float(unit["ad"]) == pytest.approx(6e-12)
    assert float(unit["as"]) == pytest.approx(4.5e-12)
    assert float(unit["pd"]) == pytest.approx(30e-6)
    assert float(unit["ps"]) == pytest.approx(27e-6)


def test_other_length_and_hbt_kept():
    text, _, _ = reduce.reduce((CASES / "extracted_units.spice").read_text())
    found = devices(text)
    assert fields(found["X4"])["l"] == "0.45u"
    assert found["X5"] == "X5 a b n1 gnd npn13g2 nx=1"
    assert "C0 a gnd 2.5f" in text
    assert text.index("X1 ") < text.index(".ends")


def test_hbt_parameter_added_once():
    text, _, _ = reduce.reduce((CASES / "extracted_units.spice").read_text(), {"selft": "0"})
    found = devices(text)
    assert found["X5"] == "X5 a b n1 gnd npn13g2 nx=1 selft=0"
    # MOS devices are left alone, and a parameter already set is not written twice
    assert "selft" not in found["X1"]
    again, _, _ = reduce.reduce(text, {"selft": "0"})
    assert devices(again)["X5"].count("selft") == 1


def test_hbt_option_garbled_fails(tmp_path):
    with pytest.raises(SystemExit, match="NAME=VALUE"):
        reduce.main([str(CASES / "extracted_units.spice"), str(tmp_path / "out.spice"), "--hbt", "selft"])


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n.subckt a\n.ends\n", "continuation"),
    (".subckt a x gnd\nX1 x g gnd gnd sg13_hv_nmos w=1q l=0.5u\n.ends\n", "not a number"),
    (".subckt a x gnd\nX1 x g gnd gnd sg13_hv_nmos l=0.5u\n.ends\n", "no w or l"),
    (".subckt a x gnd\n.ends\nX1 x g gnd gnd sg13_hv_nmos w=1u l=0.5u\n", "after the last"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(reduce.NetlistError, match=message):
        reduce.reduce(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="reduce"):
        reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_bar_inductance_known_values():
    # 100 um of 1 um Metal3, 0.49 um thick: 0.2 pH/um x 100 um x (ln(200 / 1.49) + 0.5 + 0.0033)
    assert reduce.bar_inductance(100, 1.0, 0.49) == pytest.approx(108.06e-12, rel=1e-3)
    # two 100 um filaments 2 um apart: 0.2 pH/um x 100 um x (asinh 50 - sqrt(1.0004) + 0.02)
    assert reduce.mutual_inductance(100, 2.0) == pytest.approx(20 * (4.60527 - 1.0002 + 0.02) * 1e-12, rel=1e-4)


def piece(**changes):
    segment = {"net": "ip", "metal": "Metal3", "length": 100, "width": 1.0, "share": 1.0, "pitch": None}
    segment.update(changes)
    return segment


def test_partner_line_lowers_the_inductance():
    alone = reduce.segment_values(piece())[1]
    near = reduce.segment_values(piece(pitch=2.0))[1]
    far = reduce.segment_values(piece(pitch=20.0))[1]
    assert alone == pytest.approx(reduce.bar_inductance(100, 1.0, 0.49))
    assert 0 < near < far < alone


def test_piece_of_a_longer_line_takes_its_inductance_per_length():
    whole = reduce.segment_values(piece(length=80, line=80))[1]
    part = reduce.segment_values(piece(length=20, line=80))[1]
    assert part == pytest.approx(whole / 4)
    # a short line alone has less inductance per length than the long one it is part of
    assert reduce.segment_values(piece(length=20))[1] < part


def test_resistance_and_weight():
    resistance, _, weight = reduce.segment_values(piece(metal="TopMetal1", length=60, width=1.5, share=0.5))
    assert resistance == pytest.approx(0.018 * 40)
    assert weight == pytest.approx(0.25)


def test_uniform_line_in_pieces_counts_a_third():
    # eight equal loads along a line fed at one end: the sum of (share squared) tends to a third
    pieces = [piece(length=10, line=80, share=(8 - k) / 8) for k in range(8)]
    total = sum(r * w for r, _, w in map(reduce.segment_values, pieces))
    whole = reduce.segment_values(piece(length=80))[0]
    assert total == pytest.approx(whole * sum(((8 - k) / 8) ** 2 for k in range(8)) / 8)
    assert whole / 3 < total < whole / 2


def test_buses_put_loads_behind_their_resistance():
    segments = reduce.read_buses(CASES / "extracted_buses.json")
    text, report = reduce.add_buses((CASES / "extracted_buses.spice").read_text(), segments)
    lines = text.splitlines()
    found = devices(text)
    assert found["X1"].split()[1:5] == ["outp_bus", "ip_bus", "e", "gnd"]
    assert "Cw0 outp_bus gnd 20f" in lines and "Cw1 ip_bus outp_bus 1f" in lines and "Cw2 e gnd 3f" in lines
    # outp: the feed whole, then two pieces carrying both loads and one
    outp = [line for line in lines if line.startswith("rbus_outp")][0].split()
    assert outp[1:3] == ["outp", "outp_bus"]
    assert float(outp[3]) == pytest.approx(0.011 * 5 + 0.018 * 20 + 0.018 * 20 / 4, rel=1e-3)
    ip = [line for line in lines if line.startswith("rbus_ip")][0].split()
    assert float(ip[3]) == pytest.approx(0.088 * 30, rel=1e-3)
    assert lines.index(" ".join(outp)) < lines.index(".ends core")
    assert lines[1].split()[2:] == ["outp", "ip", "e", "gnd"]
    summary = [line for line in report if line.startswith("bus outp")][0]
    assert "extracted C 21.00 fF" in summary
    assert len([line for line in report if line.startswith("segment")]) == 4


@pytest.mark.parametrize("segment, message", [
    (piece(metal="Metal9"), "sheet"),
    (piece(length=-10), "impossible"),
    (piece(length=100, line=50), "impossible"),
    (piece(pitch=0.5), "impossible"),
    (piece(share=0), "impossible"),
    (piece(share=1.5), "impossible"),
    (piece(share="half"), "share"),
    ({"net": "ip", "metal": "Metal3", "width": 1, "share": 1}, "length"),
    (piece(net="vb"), "no port"),
])
def test_garbled_segments_fail(segment, message):
    with pytest.raises(reduce.NetlistError, match=message):
        reduce.add_buses((CASES / "extracted_buses.spice").read_text(), [segment])


def test_garbled_bus_file_fails(tmp_path):
    (tmp_path / "buses.json").write_text('{"segments": ')
    with pytest.raises(SystemExit, match="reduce"):
        reduce.main([str(CASES / "extracted_buses.spice"), str(tmp_path / "out.spice"),
                     "--buses", str(tmp_path / "buses.json")])
