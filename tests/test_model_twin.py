import pytest

from tools import model_bench, model_fit

VALUES = {"kpump": 0.82, "von": 0.3, "rpump": 20e3, "cin": 0.25e-12, "gshunt6": 1e-5, "gshunt4": 2e-5, "gshunt3": 1e-5,
          "kmon": 0.9, "ismon": 1e-10, "nmon": 1.5, "kthird": 0.6, "kfirst": 0.19}


@pytest.mark.parametrize("temp_c", [0.0, 70.0])
def test_verilog_a_model_matches_its_equations(tmp_path, temp_c):
    # Needs build/model/harvester.osdi (make model); without it the run raises and the test fails.
    found = model_bench.run_model(tmp_path, VALUES, temp_c, 2.0, -10.0)
    params = model_fit.Parameters(VALUES, temp_c)
    for stages in (6, 4, 3):
        for bias, ibias in (("5n", 5e-9), ("500n", 500e-9)):
            efficiency, vp = model_fit.pce_pct(params, stages, -10.0, 2.0, model_fit.SETTINGS[stages][3] * ibias)
            assert found[f"vrf_{stages}_{bias}"] == pytest.approx(vp, rel=1e-5)
            assert 100 * 2.0 * found[f"iout_{stages}_{bias}"] / 1e-4 == pytest.approx(efficiency, rel=1e-4)
            peak = vp - model_fit.third_harmonic(params, stages, vp, 2.0)
            level = model_fit.monitor_level(params, stages, peak, 2.0, ibias)
            assert found[f"vmon_{stages}_{bias}"] == pytest.approx(level, abs=2e-4)
