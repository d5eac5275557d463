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
