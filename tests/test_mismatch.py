"""Parsing of signoff sim's printed lines by tools/mismatch.py (make mismatch)."""

from pathlib import Path

import pytest

from tools import mismatch

CASES = Path(__file__).parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


def test_mismatch_line_reads_range_and_sigma():
    found = mismatch.mismatch_line(case_text("mismatch_trip.txt"), "trip", "tt")
    assert found["lo_error_mv"] == (-4.811, 1.747, 4.64)
    assert found["hi_error_mv"] == (-4.535, 2.006, 4.63)


def test_mismatch_line_of_another_corner_is_absent():
    assert mismatch.mismatch_line(case_text("mismatch_trip.txt"), "trip", "slow_cold") == {}


def test_unparsed_mismatch_line_fails():
    with pytest.raises(ValueError):
        mismatch.mismatch_line(case_text("mismatch_garbled.txt"), "vmon", "tt")


def test_row_lines_are_kept():
    rows = mismatch.row_lines(case_text("mismatch_trip.txt"))
    assert len(rows) == 2 and rows[0].startswith("row trip_error_lo")

