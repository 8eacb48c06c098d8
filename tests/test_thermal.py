import pathlib

import pytest

from cupel import thermal
from cupel.data import DataError

CASES = pathlib.Path(__file__).parent / "cases"


def listing():
    return (CASES / "thermal_listing.txt").read_text()


def test_rth_follows_the_kit_card():
    found = {device.name: device for device in thermal.devices(listing())}
    assert sorted(found) == ["q.x1.qnpn13g2", "q.xamp.xq4.qnpn13g2", "q.xmm.qnpn13g2"]
    # 11.35 K/mW at Nx=1 and 3.26 K/mW at Nx=4
    assert found["q.x1.qnpn13g2"].rth == pytest.approx(11350, rel=2e-3)
    assert found["q.xamp.xq4.qnpn13g2"].rth == pytest.approx(3260, rel=1e-6)


def test_area_and_copies_divide_rth():
    found = {device.name: device for device in thermal.devices(listing())}
    single = found["q.x1.qnpn13g2"].rth
    assert found["q.xmm.qnpn13g2"].rth == pytest.approx(single / 1.25 / 2, rel=1e-9)


def test_script_alters_every_device_and_stops_by_count():
    text = thermal.script(thermal.devices(listing()))
    assert text.startswith("*ng_script\n")
    for name in ("q.x1.qnpn13g2", "q.xamp.xq4.qnpn13g2", "q.xmm.qnpn13g2"):
        assert f"alter @{name}[dtemp] = $&thermal_one" in text
        assert f"= @{name}[p]" in text
    assert "while thermal_moved gt 0.2" in text
    assert f"if thermal_pass ge {thermal.PASSES}" in text
    assert f"quit {thermal.FAILED_EXIT}" in text
    assert "$thermal_analysis" not in text
    assert text.rstrip().endswith("setplot $thermal_plot")


def test_script_rth_order_matches_devices():
    found = thermal.devices(listing())
    text = thermal.script(found)
    values = next(line for line in text.splitlines() if "compose thermal_rth" in line).split()[3:]
    assert [float(value) for value in values] == pytest.approx([device.rth for device in found], rel=1e-5)
    assert float(values[1]) < float(values[0])


def test_script_with_analysis_ends_on_it():
    text = thermal.script(thermal.devices(listing()), analysis=True)
    assert text.count("$thermal_analysis") == 2
    assert "setplot $thermal_plot" in text


@pytest.mark.parametrize("broken, message", [
    ("cth=    4.287093850145173e-13     rth", "no cth="),
    ("x1:npn13g2_nx_vbic dtemp", "x1 dtemp"),
])
def test_garbled_listing_fails(broken, message):
    text = listing().replace(broken, message.replace("no cth=", "cthx="), 1)
    with pytest.raises(DataError):
        thermal.devices(text)


def test_unknown_model_fails():
    text = listing().replace(".model xmm:npn13g2_nx_vbic", ".model xmm:other_vbic")
    with pytest.raises(DataError, match="not an npn13G2 card"):
        thermal.devices(text)


def test_empty_listing_fails():
    with pytest.raises(DataError, match="no bipolar devices"):
        thermal.devices("   192 : vcc c 0 1.5\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        thermal.main([str(tmp_path / "absent.txt"), str(tmp_path / "thermal.ng")])


def test_kit_self_heating_is_taken_as_it_is():
    heated = listing().replace("rth=    0.000000000000000e+00", "rth=    1.135000000000000e+04")
    found = thermal.devices(heated)
    assert thermal.kit_heated(found)
    assert not thermal.kit_heated(thermal.devices(listing()))
    text = thermal.kit_script(found, analysis=True)
    assert "alter" not in text and "$thermal_analysis" in text


def test_mixed_self_heating_fails():
    mixed = listing().replace("rth=    0.000000000000000e+00", "rth=    1.135000000000000e+04", 1)
    with pytest.raises(DataError, match="selft=1"):
        thermal.devices(mixed)
