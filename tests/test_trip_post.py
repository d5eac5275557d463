import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import trip_post
from tools.waves import WaveError, read

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def errors_of(name):
    return trip_post.trip_errors(read(CASES / name, *trip_post.COLUMNS))


def run_post(*arguments, env=None):
    return subprocess.run([sys.executable, "tools/trip_post.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# KNOWN ANSWERS

def test_crossing_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    vmon = np.array([1.00, 1.01, 1.02, 1.03])
    cs = np.array([0.0, 0.0, 0.9, 1.2])  # crosses 0.6 two thirds of the way from t = 1 to t = 2
    threshold = np.full(4, 1.0)
    vdd = np.full(4, 1.2)
    assert trip_post.trip_error_mv(time, vmon, cs, threshold, vdd) == pytest.approx(10 + 20 / 3, abs=1e-9)


def test_low_then_high_threshold():
    # Low: CS rises at t = 2.667 s, VMON 1.20333 V against 1.18 V.
    # High: CS falls at t = 5.5 s (ignored) and rises at t = 8.333 s, VMON 1.56667 V against 1.6 V.
    errors = errors_of("trip_lo_then_hi.txt")
    assert errors["lo"] == pytest.approx(70 / 3, abs=1e-6)
    assert errors["hi"] == pytest.approx(-100 / 3, abs=1e-6)


def test_high_then_low_threshold():
    # High first: CS rises at t = 2.5 s, VMON 1.625 V. Low: CS rises at t = 9.5 s, VMON 1.19 V.
    errors = errors_of("trip_hi_then_lo.txt")
    assert errors["hi"] == pytest.approx(25, abs=1e-6)
    assert errors["lo"] == pytest.approx(10, abs=1e-6)


def test_command_prints_both_figures():
    result = run_post(str(CASES / "trip_lo_then_hi.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["lo_error_mv = 23.333", "hi_error_mv = -33.333"]


def test_command_reads_the_run_folder(tmp_path):
    (tmp_path / trip_post.WAVES).write_text((CASES / "trip_hi_then_lo.txt").read_text())
    result = run_post(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "hi_error_mv = 25.000" in result.stdout


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = run_post(str(tmp_path / "trip_waves.txt"))
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails():
    result = run_post(str(CASES / "trip_garbled.txt"))
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_no_run_folder_fails():
    result = run_post(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_output_that_never_rises_fails():
    with pytest.raises(WaveError, match="never rises"):
        errors_of("trip_no_rise.txt")


def test_output_that_rises_twice_fails():
    with pytest.raises(WaveError, match="rises 2 times"):
        errors_of("trip_chatter.txt")


def test_run_with_one_threshold_fails():
    waves = read(CASES / "trip_lo_then_hi.txt", *trip_post.COLUMNS)
    waves = {name: column[:5] for name, column in waves.items()}  # the low threshold's rows only
    with pytest.raises(WaveError, match="hi threshold is never selected"):
        trip_post.trip_errors(waves)
