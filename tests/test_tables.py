import pytest

from conftest import CASES
from cupel import table_ft, table_gmid


def test_gmid_known_point_for_both_devices():
    table = table_gmid.tabulate(table_gmid.read_sweep(CASES / "gmid_known.txt"))
    nmos = [row for row in table if row["device"] == "sg13_hv_nmos"]
    pmos = [row for row in table if row["device"] == "sg13_hv_pmos"]
    # the sweep's 10 um device: 100 uA at gm 1 mS is gm/ID 10 and 10 uA/um
    assert nmos[0]["gm_id"] == pytest.approx(10.0)
    assert nmos[0]["id_w_ua_um"] == pytest.approx(10.0)
    assert nmos[0]["gm_gds"] == pytest.approx(100.0)
    assert pmos[0]["gm_id"] == pytest.approx(20.0)
    assert pmos[0]["id_w_ua_um"] == pytest.approx(2.0)


def test_gmid_skips_points_below_the_current_floor():
    table = table_gmid.tabulate(table_gmid.read_sweep(CASES / "gmid_known.txt"))
    assert all(row["vgs"] == 0.8 for row in table)


@pytest.mark.parametrize("case", ["gmid_nan.txt", "gmid_garbled.txt"])
def test_gmid_bad_sweeps_are_refused(case):
    with pytest.raises(ValueError):
        table_gmid.read_sweep(CASES / case)


def test_ft_rows_keep_their_device_size():
    rows = table_ft.read_raw(CASES / "ft_known.txt")
    assert [row["nx"] for row in rows] == [1, 4]
    assert rows[1]["ic"] == pytest.approx(4e-3)
    assert rows[0]["ft"] == pytest.approx(3.1e11)


def test_ft_short_row_and_missing_file_are_refused(tmp_path):
    with pytest.raises(ValueError):
        table_ft.read_raw(CASES / "ft_short_row.txt")
    with pytest.raises(FileNotFoundError):
        table_ft.read_raw(tmp_path / "absent.txt")
