import numpy as np
import pytest

from tests.helpers import write_wave
from tools import stages, waves

VDD = 1.2


def levels(time, counts, edges):
    """STAGES_1 and STAGES_0 for a stage count that changes at the given times (5 ns edges)."""
    code = {6: (0, 0), 4: (0, 1), 3: (1, 0)}
    bits = np.zeros((2, time.size))
    for count, start in zip(counts, edges):
        for index in range(2):
            step = np.clip((time - start) / 5e-9, 0, 1)
            bits[index] = bits[index] * (1 - step) + code[count][index] * step
    return bits * VDD


def test_windows_in_the_expected_order():
    time = np.linspace(0, 12e-6, 12001)
    high, low = levels(time, [6, 4, 3, 6], [0, 4e-6, 7e-6, 10.5e-6])
    columns = {"time": time, "v(stages_1)": high, "v(stages_0)": low, "v(vdd)": np.full_like(time, VDD)}
    assert stages.windows(columns, 0.0) == ([6, 4, 3, 6], 4)


def test_four_and_three_are_not_confused():
    time = np.linspace(0, 12e-6, 12001)
    high, low = levels(time, [6, 3, 4, 6], [0, 4e-6, 7e-6, 10.5e-6])
    columns = {"time": time, "v(stages_1)": high, "v(stages_0)": low, "v(vdd)": np.full_like(time, VDD)}
    assert stages.windows(columns, 0.0) == ([6, 3, 4, 6], 2)


def test_late_change_misses_its_window():
    time = np.linspace(0, 12e-6, 12001)
    high, low = levels(time, [6, 4, 3, 6], [0, 5.995e-6, 7e-6, 10.5e-6])
    columns = {"time": time, "v(stages_1)": high, "v(stages_0)": low, "v(vdd)": np.full_like(time, VDD)}
    assert stages.windows(columns, 0.0)[1] == 3


def test_a_level_between_rails_is_no_count():
    assert stages.decode(0.6, 0.0, VDD) is None
    assert stages.decode(1.2, 1.2, VDD) is None
    assert stages.decode(0.0, 1.2, VDD) == 4


def test_short_run_fails():
    time = np.linspace(0, 10e-6, 101)
    columns = {"time": time, "v(stages_1)": 0 * time, "v(stages_0)": 0 * time, "v(vdd)": VDD + 0 * time}
    with pytest.raises(waves.WaveError, match="before its last window"):
        stages.windows(columns, 0.0)


def hold_run(counts, edges, clocks=12, period=0.5e-6):
    time = np.linspace(0, (clocks + 1) * period, 20001)
    clock = VDD * (np.mod(time - 0.1e-6, period) < period / 2) * (time > 0.1e-6)
    reset = VDD * (time > 0.05e-6)
    high, low = levels(time, counts, edges)
    return {"time": time, "v(stages_1)": high, "v(stages_0)": low, "v(vdd)": np.full_like(time, VDD),
            "v(clk)": clock, "v(rst_n)": reset}


def test_hold_counts_only_after_the_first_decision():
    # The fourth rising edge after reset is at 1.6 us: the move to four at 1.1 us is not counted, the one to three is.
    assert stages.changes(hold_run([6, 4, 3], [0, 1.1e-6, 2.1e-6])) == (1, 3)


def test_hold_counts_a_limit_cycle():
    assert stages.changes(hold_run([6, 4, 3, 4, 3], [0, 1.1e-6, 2.1e-6, 3.1e-6, 4.1e-6])) == (3, 3)


def test_main_reads_the_run_file(tmp_path, capsys):
    write_wave(tmp_path / "hold.txt", hold_run([6, 4], [0, 1.1e-6]))
    assert stages.main(["hold", "--folder", str(tmp_path)]) == 0
    assert "changes = 0\nstages_end = 4\n" in capsys.readouterr().out
    assert stages.main(["system", "--folder", str(tmp_path)]) == 1


def wake_columns(changes_at=()):
    time = np.linspace(0, 80e-6, 16001)
    pd = np.where(time < 10e-6, VDD, 0.0)
    period = 30.52e-6
    clk = np.where(((time - 11e-6) % period < period / 2) & (time >= 11e-6), VDD, 0.0)
    counts = [6] + [4] * len(changes_at)
    high, low = levels(time, counts, [0, *changes_at])
    vmon = 1.0 + 0.2 * np.exp(-np.clip(time - 10e-6, 0, None) / 2e-6) * (time > 10e-6) + 0.2 * (time <= 10e-6)
    return {"time": time, "v(stages_1)": high, "v(stages_0)": low, "v(vdd)": np.full_like(time, VDD), "v(clk)": clk,
            "v(pd)": pd, "v(vmon)": vmon, "v(vth_lo)": np.full_like(time, 1.05)}


def test_wake_stays_at_six_and_reads_vmon_at_the_first_used_sample():
    count, last, margin = stages.after_power_down(wake_columns())
    assert (count, last) == (0, 6)
    # The first used sample is the falling edge after the second rising edge: 11 + 30.52 + 15.26 us.
    sample = 11e-6 + 30.52e-6 + 15.26e-6
    assert margin == pytest.approx(1.0 + 0.2 * np.exp(-(sample - 10e-6) / 2e-6) - 1.05, abs=2e-4)


def test_wake_counts_a_visit_to_four():
    count, last, _ = stages.after_power_down(wake_columns(changes_at=(72e-6,)))
    assert (count, last) == (1, 4)


def test_wake_without_pd_falling_fails():
    columns = wake_columns()
    columns["v(pd)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(waves.WaveError, match="falling crossing"):
        stages.after_power_down(columns)
