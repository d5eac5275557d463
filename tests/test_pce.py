import numpy as np
import pytest

from tests.helpers import write_wave
from tools import pce

PERIOD = 1 / pce.RF_HZ


def run(tmp_path, i_store, i_vdd=-100e-9, cycles=500, points=40):
    time = np.arange(cycles * points + 1) * PERIOD / points
    columns = {"time": time, "v(vstore)": np.full_like(time, 2.0), "i(vstore)": i_store(time),
               "v(vdd)": np.full_like(time, 1.2), "i(vdd)": np.full_like(time, i_vdd)}
    return pce.read_run(write_wave(tmp_path / "sens.txt", columns))


def test_net_power_takes_the_logic_draw_off(tmp_path):
    # 5 uA into 2 V is 10 uW; 100 nA from 1.2 V costs 0.12 uW. A large ripple averages out over whole cycles.
    found = pce.harvest(run(tmp_path, lambda t: 5e-6 + 50e-6 * np.sin(2 * np.pi * pce.RF_HZ * t + 0.3)))
    assert found.power_w == pytest.approx(9.88e-6, rel=2e-4)
    assert found.drift_pct == pytest.approx(0, abs=0.02)


def test_logic_supplied_from_vdd_lowers_the_figure(tmp_path):
    more = pce.harvest(run(tmp_path, lambda t: np.full_like(t, 5e-6), i_vdd=-1e-6))
    assert more.power_w == pytest.approx(8.8e-6, rel=1e-6)


def test_drift_has_the_sign_of_the_change(tmp_path):
    # Current rising by 1 uA per window of 200 cycles: the last window is 0.2 uW above the one before it.
    slope = 1e-6 / (pce.WINDOW_CYCLES * PERIOD)
    found = pce.harvest(run(tmp_path, lambda t: 5e-6 + slope * t, i_vdd=0.0))
    assert found.power_w - found.earlier_w == pytest.approx(2e-6, rel=1e-3)
    assert found.drift_pct > 0
    falling = pce.harvest(run(tmp_path, lambda t: 15e-6 - slope * t, i_vdd=0.0))
    assert falling.drift_pct < 0


def test_pce_of_minus_ten_dbm():
    assert pce.available_w(-10) == pytest.approx(100e-6)
    assert pce.pce_pct(25e-6, -10) == pytest.approx(25.0)
    assert pce.pce_pct(25e-6, -13.0103) == pytest.approx(50.0, rel=1e-4)


def test_main_prints_figures(tmp_path, capsys):
    run(tmp_path, lambda t: np.full_like(t, 5e-6), i_vdd=0.0)
    assert pce.main(["sens", "--folder", str(tmp_path), "--prf-dbm", "-10"]) == 0
    printed = capsys.readouterr().out
    assert "pout_uw = 10\n" in printed
    assert "pce_pct = 10\n" in printed


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert pce.main(["sens", "--folder", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_a_run_shorter_than_two_windows_fails(tmp_path):
    with pytest.raises(pce.waves.WaveError, match="not inside the run"):
        pce.harvest(run(tmp_path, lambda t: np.full_like(t, 5e-6), cycles=300))
