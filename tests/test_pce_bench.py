import pytest

from tools.pce_bench import tracked, worst_settings


def answers(**levels):
    return lambda state: levels[state]


@pytest.mark.parametrize("levels, from_six, from_three", [
    (dict(S6=0, S4H=0, S3=0, S4L=0), [6], [6]),  # below both thresholds
    (dict(S6=1, S4H=1, S3=1, S4L=1), [3], [3]),  # above both
    (dict(S6=1, S4H=0, S3=0, S4L=1), [4], [4]),  # between: S4H and S4L alternate
    (dict(S6=1, S4H=1, S3=0, S4L=1), [3, 4], [3, 4]),  # three stages read below HI: a loop through 3 and 4
    (dict(S6=0, S4H=1, S3=1, S4L=1), [6], [3]),  # six stages read below LO, four above HI: the start decides
])
def test_state_table(levels, from_six, from_three):
    assert tracked("S6", answers(**levels)) == from_six
    assert tracked("S3", answers(**levels)) == from_three


def test_stale_decisions_are_not_modelled_as_moves():
    # S4L with CS = 0 goes back to six, never straight to three.
    seen = []

    def record(state):
        seen.append(state)
        return {"S6": 1, "S4H": 0, "S4L": 0, "S3": 0}[state]

    assert tracked("S6", record) == [4, 6]
    assert seen == ["S6", "S4H", "S4L"]


def test_worse_setting_and_start_in_both_orders():
    results = {6: (20.0, 0.0), 4: (25.0, 0.0), 3: (30.0, 0.0)}
    assert worst_settings({"S6": [4], "S3": [3, 4]}, results) == ({"S6": 4, "S3": 4}, 4)
    assert worst_settings({"S6": [3], "S3": [4]}, results) == ({"S6": 3, "S3": 4}, 4)
    assert worst_settings({"S6": [4], "S3": [3]}, results) == ({"S6": 4, "S3": 3}, 4)
    flipped = {6: (20.0, 0.0), 4: (35.0, 0.0), 3: (30.0, 0.0)}
    assert worst_settings({"S6": [4], "S3": [3, 4]}, flipped) == ({"S6": 4, "S3": 3}, 3)


def test_missing_environment_fails(monkeypatch, capsys):
    from tools import pce_bench
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert pce_bench.main() == 1
    assert "is not set" in capsys.readouterr().err
