import math

from tools import crossings


def test_figures_from_the_line_of_the_run():
    text = ("row vmax_hold, met on the schematic\n"
            "clamp slow_cold_1v6 prf_dbm=0 setting=4: t6_max_v=2.81, vmax_short_mv=0\n"
            "clamp slow_cold_2v4 prf_dbm=0 setting=4: t6_max_v=3.41, vmax_short_mv=12.5\n")
    assert crossings.figures(text, "clamp", "slow_cold_2v4") == {"t6_max_v": 3.41, "vmax_short_mv": 12.5}
    assert crossings.figures(text, "clamp", "slow_cold_1v6") == {"t6_max_v": 2.81, "vmax_short_mv": 0.0}


def test_no_line_gives_no_figures():
    assert crossings.figures("SIGNOFF ERROR: something\n", "wake", "slow_cold_1v6") == {}


def test_judge_both_bounds_and_both_sides():
    assert crossings.judge(49.9, (-50, 50)) == "met"
    assert crossings.judge(-50.1, (-50, 50)) == "missed"
    assert crossings.judge(50.1, (-50, 50)) == "missed"
    assert crossings.judge(14.9, (15, None)) == "missed"
    assert crossings.judge(101, (None, 100)) == "missed"
    assert crossings.judge(math.nan, (None, 100)) == "no value"


def test_command_names_the_corner_and_parameters():
    words = crossings.command("clamp", "fast_hot_low_vdd")
    assert words[:4] == ["signoff", "sim", "benches/crossings.toml", "clamp"]
    assert "--corner" in words and words[words.index("--corner") + 1] == "fast_hot_low_vdd"
    assert words[-4:] == ["--at", "prf_dbm=0", "--at", "setting=4"]


def test_each_parameter_has_its_own_at():
    # signoff sim reads "prf_dbm=0,setting=4" as two values of prf_dbm.
    words = crossings.command("clamp", "slow_cold_1v6")
    pairs = [words[i + 1] for i, word in enumerate(words) if word == "--at"]
    assert pairs == ["prf_dbm=0", "setting=4"]
