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


WEIGHTS = (4.3, 1.8, 0.9)


def modulator(rth=10000.0):
    """Twelve modulator devices, two a pair, and one LNA device that no code moves."""
    found = []
    for node in ("eia", "eib", "eid", "eqa", "eqb", "eqd"):
        for side in ("p", "n"):
            device = thermal.Device(f"q.xvm.x{node}{side}.qnpn13g2", "m", 1.0, 1.0, emitter=f"xvm.{node}")
            device.rth = rth
            found.append(device)
    lna = thermal.Device("q.xlna.xq1.qnpn13g2", "m", 1.0, 1.0, emitter="xlna.e1")
    lna.rth = 3260.0
    return found + [lna]


def point_at(codes, unit=1e-3 / 7, vce=1.2):
    found = modulator()
    ic, p = [], []
    for device in found:
        node = device.emitter.rsplit(".", 1)[-1]
        if node in thermal.PAIRS:
            axis, pair = thermal.PAIRS[node]
            current = unit * thermal.pair_share(codes[0 if axis == "i" else 1], pair, WEIGHTS) / 2
        else:
            current = 5e-3
        ic.append(current)
        p.append(current * vce)
    return found, [value * device.rth for value, device in zip(p, found)], p, ic


def test_pair_share_follows_sign_and_bits():
    assert thermal.pair_share(7, "a", WEIGHTS) == pytest.approx(7.0)
    assert thermal.pair_share(7, "dump", WEIGHTS) == pytest.approx(0.0)
    assert thermal.pair_share(-5, "b", WEIGHTS) == pytest.approx(5.2)
    assert thermal.pair_share(-5, "a", WEIGHTS) == 0.0
    assert thermal.pair_share(3, "dump", WEIGHTS) == pytest.approx(4.3)
    assert thermal.pair_share(0, "dump", WEIGHTS) == pytest.approx(7.0)


def test_prediction_matches_the_point_at_the_new_codes():
    found, dt, p, ic = point_at((7, 1))
    _, want, _, _ = point_at((-3, 5))
    got = thermal.predict(found, dt, p, ic, (-3, 5), WEIGHTS)
    assert sorted(got) == list(range(12))
    for index, rise in got.items():
        assert rise == pytest.approx(want[index], rel=1e-9)
    # full code puts 0.5 mA at 1.2 V on each device of I pair A, 6 K at 10 K/mW
    assert point_at((7, 1))[1][0] == pytest.approx(6.0)


def test_prediction_takes_an_idle_pair_vce_from_its_axis():
    found, dt, p, ic = point_at((7, 0), vce=1.0)
    got = thermal.predict(found, dt, p, ic, (-7, 0), WEIGHTS)
    # I pair B carried nothing before; it now takes the full current at the axis's Vce
    assert got[2] == pytest.approx(5.0)
    assert got[0] == 0.0


def test_prediction_needs_all_six_pairs_and_one_count():
    found, dt, p, ic = point_at((7, 1))
    with pytest.raises(DataError, match="six"):
        thermal.predict(found[2:], dt[2:], p[2:], ic[2:], (1, 1), WEIGHTS)
    with pytest.raises(DataError, match="number"):
        thermal.predict(found, dt[:-1], p, ic, (1, 1), WEIGHTS)


def test_dac_weights_from_the_subcircuit_line():
    assert thermal.dac_weights("+ wgt2=4.3 wgt1=1.8 wgt0=0.9\n") == WEIGHTS
    with pytest.raises(DataError):
        thermal.dac_weights("+ wgt2=4.3 wgt1=1.8\n")
    with pytest.raises(DataError):
        thermal.dac_weights("+ wgt2=4.3 wgt1=x wgt0=0.9\n")


def test_prediction_script_sets_the_flag_only_with_values():
    assert thermal.prediction_script({}).rstrip().endswith("let thermal_predicted = 0")
    text = thermal.prediction_script({3: 1.5, 1: 2.0})
    assert "let thermal_dt[1] = 2\nlet thermal_dt[3] = 1.5" in text
    assert text.rstrip().endswith("let thermal_predicted = 1")


def test_no_point_before_the_first_state(tmp_path):
    assert thermal.last_point(tmp_path) is None
    (tmp_path / "thermal_last_dt.txt").write_text("0 1.0\n")
    with pytest.raises(DataError):
        thermal.last_point(tmp_path)


def test_device_cache_round_trip():
    found = thermal.devices(listing())
    again = thermal.load_devices(thermal.dump_devices(found))
    assert [vars(device) for device in again] == [vars(device) for device in found]


@pytest.mark.parametrize("text", ["", "[]", "[{\"name\": \"q.x1\"}]", "{not json"])
def test_garbled_device_cache_fails(text):
    with pytest.raises(DataError):
        thermal.load_devices(text)
