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
    with pytest.raises(CrossoverError, match="behind again"):
        crossover_dbm(PRF, four, six)


def test_a_lead_that_does_not_hold_to_the_top_fails():
    incumbent = np.ones_like(PRF)
    challenger = np.where(PRF < -10, 0.0, 2.0)
    challenger[PRF > -5] = 0.0
    with pytest.raises(CrossoverError, match="behind again at 0 dBm"):
        crossover_dbm(PRF, incumbent, challenger)


def test_the_crossing_that_holds_is_taken():
    incumbent = np.ones_like(PRF)
    challenger = np.where(PRF < -10, 0.0, 2.0)
    challenger[PRF == -20] = 1.5  # a lead low in the sweep that does not hold
    assert crossover_dbm(PRF, incumbent, challenger) == pytest.approx(-10.5)


def test_lead_at_the_bottom_of_the_first_sweep():
    # Six and four stages at VSTORE 2.4 V from -19 to -10 dBm (results/pce_sweep.csv of the first
    # make thresholds): four leads by 0.07 points at -18 dBm, where neither harvests 0.5 %.
    prf = np.arange(-19.0, -9.0)
    six = np.array([-0.20, 0.34, 1.83, 5.34, 10.30, 15.12, 19.01, 21.77, 23.52, 24.41])
    four = np.array([-0.05, 0.41, 0.74, 1.16, 2.98, 7.89, 14.31, 20.13, 24.62, 27.71])
    assert crossover_dbm(prf, six, four) == pytest.approx(-12 + 1.64 / (1.64 + 1.10))


def test_no_crossover_fails():
    with pytest.raises(CrossoverError, match="never catches up"):
        crossover_dbm(PRF, np.full_like(PRF, 2.0), np.ones_like(PRF))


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


def test_powers_below_harvesting_are_passed_over():
    six = np.where(PRF < -19, -0.8, 30 - 0.5 * (PRF + 22))
    four = np.where(PRF < -19, -0.7, 20 + 1.0 * (PRF + 22))  # leads by 0.1 point while both only draw
    assert crossover_dbm(PRF, six, four) == pytest.approx(-22 + 10 / 1.5)


def test_nothing_harvests_fails():
    with pytest.raises(CrossoverError, match="neither setting harvests"):
        crossover_dbm(PRF, np.full_like(PRF, -1.0), np.full_like(PRF, -0.5))


def test_mid_level_between_entering_four_and_reaching_hi():
    # Six reads 20 mV under LO at the low crossover and rises 60 mV per dB: it reaches LO at
    # -12 + 1/3 dB. Four reads 1.25 V at the high crossover against HI at 1.31 V and rises
    # 80 mV per dB: it reaches HI at -11 + 0.75 dB. The middle is -11.458 dBm.
    from tools.crossover import mid_level_dbm
    found = mid_level_dbm(-12.0, -11.0, 1.18, 1.31, (1.16, 1.22), (1.17, 1.25))
    assert found == pytest.approx((-12 + 1 / 3 - 11 + 0.75) / 2)


def test_mid_level_with_six_above_lo_starts_below_the_low_crossover():
    from tools.crossover import mid_level_dbm
    # Six already 30 mV above LO: it leaves 0.5 dB below the low crossover.
    found = mid_level_dbm(-12.0, -11.0, 1.18, 1.25, (1.21, 1.27), (1.17, 1.25))
    assert found == pytest.approx((-12.5 - 11.0) / 2)


def test_mid_level_order_of_crossovers():
    from tools.crossover import mid_level_dbm
    with pytest.raises(CrossoverError, match="not above"):
        mid_level_dbm(-11.0, -12.0, 1.18, 1.3, (1.16, 1.22), (1.17, 1.25))


def test_mid_level_empty_band():
    from tools.crossover import mid_level_dbm
    # Six needs 200 mV at 60 mV per dB (3.3 dB) to reach LO; four reaches HI 0.5 dB above the high crossover.
    with pytest.raises(CrossoverError, match="already reach HI"):
        mid_level_dbm(-12.0, -11.0, 1.36, 1.29, (1.16, 1.22), (1.17, 1.25))


@pytest.mark.parametrize("six, four, name", [((1.22, 1.16), (1.17, 1.25), "six"), ((1.16, 1.22), (1.25, 1.17), "four")])
def test_mid_level_falling_vmon_fails(six, four, name):
    from tools.crossover import mid_level_dbm
    with pytest.raises(CrossoverError, match=f"in {name} stages does not rise"):
        mid_level_dbm(-12.0, -11.0, 1.18, 1.3, six, four)


VMON = {("low", 6): 1.100, ("low", 4): 1.120, ("low", 3): 1.200,
        ("high", 6): 1.150, ("high", 4): 1.190, ("high", 3): 1.250}


def test_decision_levels_known_case():
    from tools.crossover import decision_levels
    found, failures = decision_levels(VMON)
    assert found["lo"] == pytest.approx(1.120) and found["hi"] == pytest.approx(1.250)
    assert found["jump_low"] == pytest.approx(0.020) and found["jump_high"] == pytest.approx(0.060)
    assert found["spacing"] == pytest.approx(0.130)
    assert failures == []


def test_decision_levels_negative_jump_fails():
    from tools.crossover import decision_levels
    _, failures = decision_levels(VMON | {("low", 6): 1.130})
    assert len(failures) == 1 and "low jump of -10.0 mV" in failures[0]


def test_decision_levels_jump_beyond_spacing_fails():
    from tools.crossover import decision_levels
    # Six 150 mV under four at the low crossover, against a spacing of 130 mV.
    _, failures = decision_levels(VMON | {("low", 6): 0.970})
    assert len(failures) == 1 and "low jump of 150.0 mV" in failures[0] and "130.0 mV" in failures[0]


def test_decision_levels_high_jump_checked_separately():
    from tools.crossover import decision_levels
    _, failures = decision_levels(VMON | {("high", 4): 1.260})
    assert len(failures) == 1 and "high jump of -10.0 mV" in failures[0]
