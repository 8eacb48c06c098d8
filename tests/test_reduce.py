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
