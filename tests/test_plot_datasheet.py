from pathlib import Path

import numpy as np
import pytest

from tests.helpers import write_wave
from tools import plot_datasheet

CASES = Path(__file__).parent / "cases"


def test_threshold_lines_are_read():
    lines = plot_datasheet.threshold_lines(CASES / "thresholds_datasheet.inc")
    assert lines["vth_lo_5n"] == (0.4362, 0.6443)
    assert lines["vth_hi_500n"] == (-0.3702, 0.7702)


def test_threshold_file_without_a_line_fails(tmp_path):
    text = (CASES / "thresholds_datasheet.inc").read_text().replace(".param vth_hi_5n", "* .param vth_hi_5n")
    (tmp_path / "thresholds.inc").write_text(text)
    with pytest.raises(SystemExit, match="vth_hi_5n"):
        plot_datasheet.threshold_lines(tmp_path / "thresholds.inc")


def test_wake_time_counts_from_the_pd_fall(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    pd = np.where(time < 20e-6, 1.2, 0.0)
    cs = np.where(time < 43e-6, 0.0, 1.2)
    after, _, _ = plot_datasheet.wake_wave(write_wave(tmp_path / "wake_wave.txt", {"time": time, "v(pd)": pd, "v(cs)": cs}))
    assert after[np.argmax(cs > 0.6)] == pytest.approx(23.0, abs=0.11)


def test_wake_without_a_pd_fall_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_wave(tmp_path / "wake_wave.txt", {"time": time, "v(pd)": np.full(11, 1.2), "v(cs)": np.zeros(11)})
    with pytest.raises(SystemExit, match="PD never falls"):
        plot_datasheet.wake_wave(path)


def test_garbled_wake_file_fails(tmp_path):
    path = tmp_path / "wake_wave.txt"
    path.write_text("time v(pd) v(cs)\n0 1.2 0\n1e-9 1.2 zero\n")
    with pytest.raises(SystemExit, match="unreadable"):
        plot_datasheet.wake_wave(path)


def test_missing_wake_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_datasheet.wake_wave(tmp_path / "absent.txt")


def test_garbled_sweep_fails():
    with pytest.raises(SystemExit, match="unreadable row"):
        plot_datasheet.recorded_rows(CASES / "sweep_garbled.csv", ["vstore_v", "stages", "prf_dbm", "pce_pct"])
