import numpy as np
import pytest

from pathlib import Path

from tools.thresholds import recorded_sweep, through_points


def evaluate(expression, vstore):
    return eval(expression.replace("vstore", repr(vstore)))


def test_passes_through_three_points():
    vstores, values = [1.6, 2.0, 2.4], [-13.256, -11.911, -10.998]
    expression = through_points(vstores, values)
    for vstore, value in zip(vstores, values):
        assert evaluate(expression, vstore) == pytest.approx(value, abs=1e-3)


def test_order_of_points_does_not_matter():
    forward = through_points([1.6, 2.0, 2.4], [1.0, 3.0, 2.0])
    backward = through_points([2.4, 2.0, 1.6], [2.0, 3.0, 1.0])
    assert evaluate(forward, 1.8) == pytest.approx(evaluate(backward, 1.8), abs=1e-4)
    assert evaluate(forward, 2.0) == pytest.approx(3.0, abs=1e-4)


def test_one_point_is_a_constant():
    assert evaluate(through_points([2.0], [-11.9]), 2.4) == pytest.approx(-11.9)


def test_two_points_are_a_line():
    expression = through_points([1.6, 2.4], [0.0, 0.8])
    assert evaluate(expression, 2.0) == pytest.approx(0.4, abs=1e-4)


def test_four_points_are_refused():
    with pytest.raises(ValueError, match="4 VSTORE values"):
        through_points(list(np.linspace(1.6, 2.4, 4)), [0.0] * 4)


CASES = Path(__file__).parent / "cases"
KEYS = [(2.0, 6, -12.0), (2.0, 6, -11.0), (2.0, 4, -12.0), (2.0, 4, -11.0)]


def test_recorded_sweep_reads_every_point_and_names_its_origin():
    swept, source = recorded_sweep(CASES / "sweep_recorded.csv", "a test sweep", KEYS)
    assert swept[(2.0, 6, -11.0)] == (21.0, -0.02)
    assert swept[(2.0, 4, -12.0)] == (19.0, 0.03)
    assert list(swept) == KEYS
    assert "a test sweep" in source and "not simulated" in source


def test_recorded_sweep_keeps_only_the_asked_points():
    swept, _ = recorded_sweep(CASES / "sweep_recorded.csv", "a test sweep", KEYS[2:])
    assert list(swept) == KEYS[2:]


def test_recorded_sweep_missing_point_fails():
    with pytest.raises(SystemExit, match="no point for 1 of 5 runs, the first \\(2.0, 3, -12.0\\)"):
        recorded_sweep(CASES / "sweep_recorded.csv", "a test sweep", KEYS + [(2.0, 3, -12.0)])


def test_recorded_sweep_garbled_value_fails():
    with pytest.raises(SystemExit, match="unreadable row"):
        recorded_sweep(CASES / "sweep_garbled.csv", "a test sweep", KEYS[:2])


def test_recorded_sweep_missing_column_fails():
    with pytest.raises(SystemExit, match="unreadable row"):
        recorded_sweep(CASES / "sweep_no_drift.csv", "a test sweep", KEYS[:1])


def test_sweep_from_needs_an_origin(capsys):
    from tools.thresholds import main
    with pytest.raises(SystemExit):
        main(["--sweep-from", str(CASES / "sweep_recorded.csv")])
    assert "--sweep-origin" in capsys.readouterr().err
