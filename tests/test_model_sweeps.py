from pathlib import Path

import pytest

from tools import analog, model_sweeps

CASES = Path(__file__).parent / "cases"


def test_settle_follows_the_state_table_to_its_loop():
    between = {"S6": 1, "S4H": 0, "S4L": 1, "S3": 0}
    assert model_sweeps.settle("S6", between.get) == ["S4H", "S4L"]
    above = {"S6": 1, "S4H": 1, "S4L": 1, "S3": 1}
    assert model_sweeps.settle("S6", above.get) == ["S3"]
    assert model_sweeps.settle("S3", {"S6": 0, "S4H": 0, "S4L": 0, "S3": 0}.get) == ["S6"]


def test_threshold_levels_interpolate_the_sweep():
    rows = [{"vstore_v": 2.0, "prf_dbm": power, **{f"vmon{stages}_5n_v": 1.0 + 0.1 * (power + 12) + stages / 100
                                                  for stages in (6, 4, 3)}} for power in (-12.0, -11.5, -11.0)]
    found = model_sweeps.threshold_levels(rows, CASES / "model_crossovers.csv")
    low_four = [entry for entry in found if entry[1] == "low" and entry[3] == 4][0]
    assert low_four[2] == pytest.approx(-11.6)
    assert low_four[4] == pytest.approx(1.73)
    assert low_four[5] == pytest.approx(1.0 + 0.1 * 0.4 + 0.04)


def test_threshold_levels_need_a_swept_vstore():
    rows = [{"vstore_v": 1.6, "prf_dbm": -12.0, "vmon6_5n_v": 1.0, "vmon4_5n_v": 1.0, "vmon3_5n_v": 1.0}]
    with pytest.raises(analog.RunError, match="no row at a swept VSTORE"):
        model_sweeps.threshold_levels(rows, CASES / "model_crossovers.csv")
