import shutil

import pytest

from conftest import CASES
from cupel import dcop
from cupel.data import DataError


def test_vce_vcb_vbe_of_known_points():
    devices = dcop.read_devices(CASES / "dc_devices.txt")
    values = dcop.junctions(devices, dcop.read_nodes(CASES / "dc_nodes_a.txt"))
    quad = values["q.xcupel.xvm.xq1.qnpn13g2"]
    assert quad["vce"] == pytest.approx(1.2)
    assert quad["vcb"] == pytest.approx(0.3)
    assert values["q.xcupel.xlna.xq2.qnpn13g2"]["vce"] == pytest.approx(2.5)


def test_worst_picks_either_order():
    values = {"a": {"vce": 1.0}, "b": {"vce": 1.4}}
    assert dcop.worst(values, "vce", max) == ("b", 1.4)
    assert dcop.worst({"b": values["b"], "a": values["a"]}, "vce", max) == ("b", 1.4)
    assert dcop.worst(values, "vce", min) == ("a", 1.0)


def test_main_takes_the_worst_point(tmp_path, capsys):
    shutil.copy(CASES / "dc_devices.txt", tmp_path / "devices.txt")
    shutil.copy(CASES / "dc_nodes_b.txt", tmp_path / "nodes_0.txt")
    shutil.copy(CASES / "dc_nodes_a.txt", tmp_path / "nodes_1.txt")
    dcop.main(["--points", "2", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "vce_max_v = 2.500" in printed
    assert "vm_vcb_min_v = 0.100" in printed
    assert "vbe_reverse_max_v = 0.000" in printed


def test_garbled_and_missing_nodes_are_refused(tmp_path):
    with pytest.raises(DataError):
        dcop.read_nodes(CASES / "dc_nodes_garbled.txt")
    devices = dcop.read_devices(CASES / "dc_devices.txt")
    with pytest.raises(DataError, match="no voltage"):
        dcop.junctions(devices, {"vcc": 2.5})
    with pytest.raises(DataError):
        dcop.read_devices(tmp_path / "absent.txt")
