import numpy as np
import pytest

from tools.crossover import CrossoverError, crossover_dbm, value_at

PRF = np.arange(-22.0, 1.0)


def test_crossover_of_two_lines():
    six = 30 - 0.5 * (PRF + 22)  # 30 % falling 0.5 point per dB
    four = 20 + 1.0 * (PRF + 22)  # crosses where 10 = 1.5 (P + 22)
    assert crossover_dbm(PRF, six, four) == pytest.approx(-22 + 10 / 1.5)


def test_order_of_the_curves_matters():
    six = 30 - 0.5 * (PRF + 22)
    four = 20 + 1.0 * (PRF + 22)
    with pytest.raises(CrossoverError, match="already leads"):
        crossover_dbm(PRF, four, six)


def test_first_crossing_is_taken():
    incumbent = np.zeros_like(PRF)
    challenger = np.where(PRF < -10, -1.0, 1.0)
    challenger[PRF > -5] = -1.0
    assert crossover_dbm(PRF, incumbent, challenger) == pytest.approx(-10.5)


def test_no_crossover_fails():
    with pytest.raises(CrossoverError, match="never catches up"):
        crossover_dbm(PRF, np.ones_like(PRF), np.zeros_like(PRF))


@pytest.mark.parametrize("curve, words", [
    (np.ones(5), "5 points"),
    (np.where(PRF == -3, np.nan, 1.0), "non-finite"),
])
def test_garbled_curves_fail(curve, words):
    with pytest.raises(CrossoverError, match=words):
        crossover_dbm(PRF, np.zeros_like(PRF), curve)


def test_powers_must_rise():
    with pytest.raises(CrossoverError, match="rising"):
        crossover_dbm(PRF[::-1], np.zeros_like(PRF), np.ones_like(PRF))


def test_value_at_interpolates_and_refuses_outside():
    vmon = 1.0 + 0.05 * (PRF + 22)
    assert value_at(PRF, vmon, -11.5) == pytest.approx(1.525)
    with pytest.raises(CrossoverError, match="outside"):
        value_at(PRF, vmon, 3.0)
