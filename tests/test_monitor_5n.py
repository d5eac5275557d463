import pytest

from tools.monitor_5n import models, recorded_rows


def test_rows_by_vstore(tmp_path):
    path = tmp_path / "thresholds.csv"
    path.write_text("# make thresholds, tt\nvstore_v,low_dbm,lo_5n\n1.6,-13.0,1.40\n2.4,-11.0,2.05\n")
    rows = recorded_rows(path)
    assert sorted(rows) == [1.6, 2.4]
    assert rows[2.4]["lo_5n"] == pytest.approx(2.05)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "thresholds.csv"
    path.write_text("vstore_v,low_dbm\n1.6,minus thirteen\n")
    with pytest.raises(SystemExit, match="unreadable row"):
        recorded_rows(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "thresholds.csv"
    path.write_text("# nothing\n")
    with pytest.raises(SystemExit, match="no rows"):
        recorded_rows(path)


def test_models_take_the_temperature():
    lines = models(70)
    assert ".temp 70" in lines and ".temp 27" not in lines
