import numpy as np
import pytest

from tools.thresholds import through_points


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
