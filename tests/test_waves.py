from pathlib import Path

import numpy as np
import pytest

from tools import waves

CASES = Path(__file__).parent / "cases"


def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1, 11)
    assert waves.window_mean(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2, rel=1e-12)


def test_window_ends_between_samples_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 2.0])
    assert waves.window_mean(time, value, 1.5, 2.0) == pytest.approx(1.5)


def test_window_outside_the_run_fails():
    with pytest.raises(waves.WaveError, match="not inside the run"):
        waves.window_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 1.5)


def test_crossing_direction_and_order():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time / 2)  # rises through 0.5 at 1/3, falls at 5/3, rises again at 4 + 1/3 (outside)
    assert waves.crossing(time, value, 0.5, rising=True) == pytest.approx(1 / 3, abs=1e-4)
    assert waves.crossing(time, value, 0.5, rising=False) == pytest.approx(5 / 3, abs=1e-4)
    assert waves.crossing(time, value, -0.5, rising=False, last=True) == pytest.approx(7 / 3, abs=1e-4)


def test_no_crossing_fails():
    with pytest.raises(waves.WaveError, match="no rising crossing"):
        waves.crossing(np.array([0.0, 1.0]), np.array([0.0, 0.1]), 0.5)


def test_missing_file_fails():
    with pytest.raises(waves.WaveError, match="no such waveform file"):
        waves.read(CASES / "absent.txt", "v(vstore)")


@pytest.mark.parametrize("name, words", [
    ("wave_garbled.txt", "not a number"),
    ("wave_no_time.txt", "not time"),
    ("wave_short_row.txt", "columns"),
])
def test_garbled_files_fail(name, words):
    with pytest.raises(waves.WaveError, match=words):
        waves.read(CASES / name, "v(vstore)")


def test_missing_column_fails(tmp_path):
    from tests.helpers import write_wave
    path = write_wave(tmp_path / "run.txt", {"time": np.arange(3.0), "v(vstore)": np.ones(3)})
    with pytest.raises(waves.WaveError, match="no column i\\(vstore\\)"):
        waves.read(path, "v(vstore)", "i(vstore)")
