import math
from pathlib import Path

import numpy as np
import pytest

from tools import model_bench, model_fit

CASES = Path(__file__).parent / "cases"
TRUE_CHAIN = {"kpump": 0.82, "von": 0.32, "rpump": 15e3, "cin": 0.3e-12, "gshunt6": 2e-5, "gshunt4": 5e-5, "gshunt3": 1e-5,
              "kthird": 0.5, "kfirst": 0.19}
TRUE_MONITOR = {"kmon": 0.85, "ismon": 2e-10, "nmon": 1.6}


def chain_points(values, temp_c=27.0, points=((4, -12), (4, -8), (3, -12), (3, -8), (6, -12))):
    params = model_fit.Parameters(values, temp_c)
    found = []
    for stages, prf_dbm in points:
        efficiency, vp = model_fit.pce_pct(params, stages, prf_dbm, 2.0, model_fit.SETTINGS[stages][3] * 5e-9)
        found.append(model_fit.ChainPoint(stages, prf_dbm, 2.0, efficiency, vp, model_fit.third_harmonic(params, stages, vp, 2.0),
                                          values["kfirst"] * 2.0))
    return found


# EQUATIONS

def test_stage_law_at_a_known_amplitude():
    # Four stages, 0.7 V amplitude, 0.3 V turn-on: 2 x 4 x 0.4 V less 2 V leaves 1.2 V over 4 x 10 kOhm.
    # The weak-inversion tail adds 0.5 % at this overdrive.
    params = model_fit.Parameters({"kpump": 1.0, "von": 0.3, "rpump": 10e3}, 27.0)
    assert model_fit.output_current(params, 4, 0.7, 2.0) == pytest.approx(30e-6, rel=1e-2)
    # Three stages are two halves in parallel: 2 x (2 x 3 x 0.5 V - 2 V) / 30 kOhm at 0.8 V.
    assert model_fit.output_current(params, 3, 0.8, 2.0) == pytest.approx(2 * 1.0 / 30e3, rel=1e-2)
    assert model_fit.output_current(params, 6, 0.1, 2.0) < 1e-9
    # A pump coupling of 0.8 takes the amplitude at the pumped nodes down to 0.64 V.
    coupled = model_fit.Parameters({"kpump": 0.8, "von": 0.3, "rpump": 10e3}, 27.0)
    assert model_fit.output_current(coupled, 4, 0.8, 2.0) == pytest.approx(model_fit.output_current(params, 4, 0.64, 2.0), rel=1e-9)


def test_unloaded_match_gives_the_resonant_step_up():
    # No rectifier current and no loss but the coil's: at resonance the amplitude is Vs Q_tank / (1 + ...),
    # here taken from the same equation with the phasors written out by hand.
    params = model_fit.Parameters({"kpump": 0.8, "von": 5.0, "rpump": 1e6, "cin": 0.26e-12, "gshunt6": 0.0, "kmon": 0.9}, 27.0)
    omega = 2 * math.pi * 868e6
    vsource = math.sqrt(8 * 50 * 1e-4)
    load = 1 / (1j * omega * 0.5e-12)
    series = 50 + omega * 67e-9 / 30 + 1j * omega * 67e-9
    expected = abs(vsource * load / (series + load))
    assert model_fit.amplitude(params, 6, -10.0, 2.0) == pytest.approx(expected, rel=1e-6)


def test_monitor_resistance_falls_with_the_bleed():
    params = model_fit.Parameters(TRUE_MONITOR, 27.0)
    five = model_fit.monitor_resistance(params, 4, 5e-9)
    assert five == pytest.approx(4 * 1.6 * 0.025865 / (10e-9 + 2e-10), rel=1e-3)
    assert model_fit.monitor_resistance(params, 4, 500e-9) < five / 90
    # Six stages add N1 (here 0.19 VSTORE) under the same diodes.
    lifted = model_fit.Parameters(TRUE_MONITOR | {"kfirst": 0.19}, 27.0)
    assert model_fit.monitor_level(lifted, 6, 0.7, 2.4, 5e-9) - model_fit.monitor_level(lifted, 4, 0.7, 2.4, 5e-9) == pytest.approx(0.456)


# FITS

def test_monitor_fit_recovers_its_parameters():
    params = model_fit.Parameters(TRUE_MONITOR, 27.0)
    points = [model_fit.MonitorPoint(vp, ibias, model_fit.monitor_level(params, 4, vp, 0.0, ibias))
              for vp in (0.6, 0.75, 0.9) for ibias in (50e-9, 500e-9)]
    found, errors = model_fit.fit_monitor(points, 27.0)
    assert found["kmon"] == pytest.approx(0.85, rel=1e-4)
    assert found["nmon"] == pytest.approx(1.6, rel=1e-3)
    assert found["ismon"] == pytest.approx(2e-10, rel=1e-2)
    assert np.max(np.abs(errors)) < 1e-6


def test_monitor_fit_needs_two_biases():
    points = [model_fit.MonitorPoint(vp, 500e-9, 1.0 + vp) for vp in (0.6, 0.75, 0.9)]
    with pytest.raises(model_fit.FitError, match="two bias"):
        model_fit.fit_monitor(points, 27.0)


def test_monitor_fit_refuses_a_collapsed_level():
    points = [model_fit.MonitorPoint(vp, ibias, 0.0 if vp == 0.6 else 1.0) for vp in (0.6, 0.9) for ibias in (50e-9, 500e-9)]
    with pytest.raises(model_fit.FitError, match="positive VMON"):
        model_fit.fit_monitor(points, 27.0)


def test_chain_fit_predicts_the_point_between_its_powers():
    values = TRUE_CHAIN | TRUE_MONITOR
    found, errors = model_fit.fit_chain(chain_points(values), TRUE_MONITOR, 27.0)
    assert np.max(np.abs(errors)) < 0.01
    params = model_fit.Parameters(found | TRUE_MONITOR, 27.0)
    truth = model_fit.Parameters(values, 27.0)
    for stages in (4, 3):
        expected = model_fit.pce_pct(truth, stages, -10.0, 2.0)[0]
        assert model_fit.pce_pct(params, stages, -10.0, 2.0)[0] == pytest.approx(expected, abs=0.05)
    assert found["von"] == pytest.approx(0.32, abs=0.005)
    assert found["kpump"] == pytest.approx(0.82, abs=0.005)
    assert found["kthird"] == pytest.approx(0.5, abs=0.01)
    assert found["kfirst"] == pytest.approx(0.19, rel=1e-9)


def test_third_harmonic_of_a_known_chain_current():
    # Four stages at kpump 1 take 16 times the output current from RF; it flows into 0.5 pF at 2.604 GHz (122.3 Ohm).
    params = model_fit.Parameters({"kpump": 1.0, "von": 0.3, "rpump": 10e3, "cin": 0.26e-12, "kthird": 1.0}, 27.0)
    current = model_fit.output_current(params, 4, 0.7, 2.0)
    assert model_fit.third_harmonic(params, 4, 0.7, 2.0) == pytest.approx(16 * current * 122.27, rel=1e-3)
    halved = model_fit.Parameters(params.values | {"kthird": 0.5}, 27.0)
    assert model_fit.third_harmonic(halved, 4, 0.7, 2.0) == pytest.approx(8 * current * 122.27, rel=1e-3)


def test_chain_fit_sees_a_halved_pump_resistance():
    halved = TRUE_CHAIN | {"rpump": 7.5e3}
    found, _ = model_fit.fit_chain(chain_points(halved | TRUE_MONITOR), TRUE_MONITOR, 27.0)
    assert found["rpump"] == pytest.approx(7.5e3, rel=0.05)


@pytest.mark.parametrize("missing", [6, 3])
def test_chain_fit_needs_every_setting(missing):
    points = [point for point in chain_points(TRUE_CHAIN | TRUE_MONITOR) if point.stages != missing]
    with pytest.raises(model_fit.FitError, match="every setting"):
        model_fit.fit_chain(points, TRUE_MONITOR, 27.0)


def test_chain_fit_refuses_n1_outside_the_rail():
    points = chain_points(TRUE_CHAIN | TRUE_MONITOR)
    points[4].n1 = 2.5
    with pytest.raises(model_fit.FitError, match="N1"):
        model_fit.fit_chain(points, TRUE_MONITOR, 27.0)


def test_chain_fit_refuses_a_failed_point():
    points = chain_points(TRUE_CHAIN | TRUE_MONITOR)
    points[1].pce_pct = float("nan")
    with pytest.raises(model_fit.FitError, match="finite"):
        model_fit.fit_chain(points, TRUE_MONITOR, 27.0)


# READERS

def test_fundamental_of_a_rectifier_node():
    # 0.7 V at 868 MHz over a DC level, with a second harmonic; 200 whole periods sampled unevenly.
    period = 1 / 868e6
    time = np.sort(np.concatenate([np.linspace(0, 200 * period, 8001), np.random.default_rng(1).uniform(0, 200 * period, 500)]))
    value = (0.3 + 0.7 * np.sin(2 * np.pi * 868e6 * time + 0.4) + 0.2 * np.cos(4 * np.pi * 868e6 * time)
             - 0.03 * np.cos(6 * np.pi * 868e6 * time))
    assert model_fit.fundamental(time, value, 0, 200 * period) == pytest.approx(0.7, rel=1e-3)
    assert model_fit.fundamental(time, 2 * value, 0, 200 * period) == pytest.approx(1.4, rel=1e-3)
    assert model_fit.fundamental(time, value, 0, 200 * period, harmonic=3) == pytest.approx(0.03, rel=1e-2)


def test_threshold_lines():
    lines = model_fit.threshold_lines(CASES / "model_thresholds.inc")
    assert model_fit.thresholds_at(lines, 2.0, "500n") == pytest.approx((1.0, 1.125))
    assert model_fit.thresholds_at(lines, 2.0, "5n") == pytest.approx((1.7, 2.0))


def test_garbled_threshold_line_raises():
    with pytest.raises(model_fit.FitError, match="vth_hi_500n"):
        model_fit.threshold_lines(CASES / "model_thresholds_garbled.inc")


def test_printed_values():
    text = (CASES / "model_print.txt").read_text()
    found = model_fit.printed(text, ["vmon_4_500n", "iout_4_5n", "vrf_4_5n"])
    assert found == {"vmon_4_500n": 1.02008, "iout_4_5n": 1.351384e-05, "vrf_4_5n": 0.68393}


@pytest.mark.parametrize("name", ["vmon_4_500n", "vmon_6_5n"])
def test_repeated_or_missing_print_raises(name):
    with pytest.raises(model_fit.FitError, match=name):
        model_fit.printed((CASES / "model_print_repeated.txt").read_text(), [name])


# DECISION

def levels(vmon6, vmon4, vmon3, current=(8e-6, 12e-6, 14e-6)):
    found = {f"vmon_{stages}_500n": level for stages, level in zip((6, 4, 3), (vmon6, vmon4, vmon3))}
    return found | {f"iout_{stages}_5n": value for stages, value in zip((6, 4, 3), current)}


def test_model_decision_uses_the_pair_of_each_state():
    lines = model_fit.threshold_lines(CASES / "model_thresholds.inc")  # 500 nA pair at 2.0 V: LO 1.0, HI 1.125
    # Four stages between LO and HI: S4H and S4L alternate from either start.
    assert model_bench.model_tracked(levels(1.05, 1.1, 1.2), lines, 2.0, -10.0)[0] == 4
    # Four stages above HI: three from both starts.
    assert model_bench.model_tracked(levels(1.05, 1.13, 1.2), lines, 2.0, -10.0)[0] == 3
    # Six stages below LO and four above HI: the worse start (six) is reported.
    assert model_bench.model_tracked(levels(0.99, 1.13, 1.2), lines, 2.0, -10.0)[0] == 6


def test_model_pce_is_the_worse_of_the_starts_in_both_orders():
    lines = model_fit.threshold_lines(CASES / "model_thresholds.inc")
    picked, efficiency, _ = model_bench.model_tracked(levels(0.99, 1.13, 1.2, (8e-6, 12e-6, 14e-6)), lines, 2.0, -10.0)
    assert (picked, efficiency) == (6, pytest.approx(16.0))
    picked, efficiency, _ = model_bench.model_tracked(levels(0.99, 1.13, 1.2, (15e-6, 12e-6, 14e-6)), lines, 2.0, -10.0)
    assert (picked, efficiency) == (3, pytest.approx(28.0))
