import subprocess
import sys
from pathlib import Path

import pytest

from tools import stress
from tools.stress import StressError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def small_circuit(name="stress_circuit.spice", drawn=None):
    circuit = stress.circuit_devices(CASES / "stress_deck.sp", CASES / name, "stress_top", "")
    if drawn:
        circuit = stress.Circuit(circuit.instance, circuit.subcircuits, circuit.top, drawn,
                                 *stress.flatten(circuit.subcircuits, "stress_top", "xdut", ["node_a", "node_b", "vdd", "0"], drawn))
    return circuit


def edited_log(tmp_path, old, new, name="stress_log_a.txt"):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def run_report(log):
    return subprocess.run([sys.executable, "-m", "tools.stress", "report", str(log), "--deck", str(CASES / "stress_deck.sp"),
                           "--circuit", str(CASES / "stress_circuit.spice"), "--top", "stress_top", "--config", ""],
                          cwd=ROOT, capture_output=True, text=True)


# FLATTENING

def test_devices_and_node_names():
    circuit = small_circuit()
    assert circuit.instance == "xdut"
    assert [(device.path, device.kind, device.drain, device.gate, device.source) for device in circuit.devices] == [
        ("xdut.xleaf.xd1", "lv", "xdut.xleaf.inner", "xdut.xleaf.inner", "node_a"),
        ("xdut.xleaf.xhalf.xu", "lv", "xdut.xleaf.xhalf.k", "xdut.xleaf.xhalf.k", "xdut.xleaf.inner"),
        ("xdut.xleaf.xhalf.xv", "lv", "xdut.mid", "xdut.mid", "xdut.xleaf.xhalf.k"),
        ("xdut.xswitch", "hv", "xdut.mid", "xdut.g", "node_b"),
        ("xdut.xpass", "hv", "node_b", "xdut.g", "xdut.mid"),
    ]
    assert circuit.opaque == [("xdut.xcell", "sg13g2_inv_1")]


def test_drawn_cell_nets_are_flat_below_it():
    circuit = small_circuit(drawn={"stress_leaf"})
    assert [(device.drain, device.source) for device in circuit.devices[:3]] == [
        ("xdut.xleaf.inner", "node_a"),
        ("xdut.xleaf.xhalf_k", "xdut.xleaf.inner"),
        ("xdut.mid", "xdut.xleaf.xhalf_k"),
    ]
    assert circuit.node("xdut.xleaf.xhalf.k") == "xdut.xleaf.xhalf_k"
    assert small_circuit().node("xdut.xleaf.xhalf.k") == "xdut.xleaf.xhalf.k"


def test_drawn_cells_from_the_configuration():
    assert stress.drawn_cells(CASES / "stress_config.toml") == {"stress_leaf"}
    circuit = stress.circuit_devices(CASES / "stress_deck.sp", CASES / "stress_circuit.spice", "stress_top",
                                     CASES / "stress_config.toml")
    assert circuit.devices[1].drain == "xdut.xleaf.xhalf_k"
    with pytest.raises(StressError, match="no such configuration"):
        stress.drawn_cells(CASES / "stress_nowhere.toml")


def test_include_measures_every_device_in_both_windows():
    text = stress.include_text(small_circuit(), b3="xleaf.inner", ground_switch="xswitch")
    measures = [line for line in text.splitlines() if line.startswith("meas tran s")]
    assert len(measures) == 5 * 3 * 2
    assert "let stress_pair = abs(v(node_a)-v(xdut.xleaf.inner))" in text
    assert ".save v(xdut.g)" in text
    assert 'echo "stress device 5 hv xdut.xpass sg13_hv_pmos node_b xdut.g xdut.mid"' in text
    assert "meas tran b3_min min v(xdut.xleaf.inner) from=$&late_from to=$&late_to" in text
    assert ".save @n.xdut.xswitch.nsg13_hv_nmos[ijd]" in text


def test_include_skips_the_junction_of_a_drawn_ground_switch():
    text = stress.include_text(small_circuit(drawn={"stress_leaf"}), b3="xleaf.xhalf.k", ground_switch="xleaf.xhalf.xu")
    assert "[ijd]" not in text
    assert 'echo "stress junction extracted"' in text
    assert "meas tran b3_min min v(xdut.xleaf.xhalf_k)" in text


def test_presets_follow_the_case():
    circuit = stress.Circuit("xdut", {}, "harvester_analog", set(), [], [])
    text = "\n".join(stress.preset_lines(circuit))
    assert ".ic v(xdut.xcore.xchain.b3)={case == 4 ? 0.75*vstore : case == 3 ? 0*vstore : 0.5*vstore}" in text


@pytest.mark.parametrize("name, message", [
    ("stress_unknown.spice", "no subcircuit or kit device named no_such_cell"),
    ("stress_varactor.spice", "not a MOS"),
    ("stress_primitive.spice", "primitive element"),
    ("stress_missing_include.spice", "stress_nowhere.spice: no such netlist"),
])
def test_unmapped_circuits_fail(name, message):
    with pytest.raises(StressError, match=message):
        small_circuit(name)


def test_deck_without_the_top_instance_fails():
    with pytest.raises(StressError, match="0 instances of harvester_analog"):
        stress.circuit_devices(CASES / "stress_deck.sp", CASES / "stress_circuit.spice", config="")


# FIGURES

def test_first_device_worst():
    found = stress.figures(stress.read_log(CASES / "stress_log_a.txt"))
    assert {name: (volts, device.path) for name, (volts, _, device) in found.items()} == {
        "lv_vds_v": (1.6, "xdut.xleaf.xhalf.xv"),
        "lv_vgs_v": (1.6, "xdut.xleaf.xhalf.xv"),
        "hv_vds_v": (2.4, "xdut.xpass"),
        "hv_vgs_v": (3.0, "xdut.xpass"),      # its |Vgs|, above xswitch's |Vgd| of 2.7
    }


def test_second_device_worst():
    found = stress.figures(stress.read_log(CASES / "stress_log_b.txt"))
    assert {name: (volts, device.path) for name, (volts, _, device) in found.items()} == {
        "lv_vds_v": (1.7, "xdut.xleaf.xd1"),
        "lv_vgs_v": (1.7, "xdut.xleaf.xd1"),
        "hv_vds_v": (2.6, "xdut.xswitch"),
        "hv_vgs_v": (3.1, "xdut.xswitch"),    # its |Vgs|, above xpass's |Vgd| of 2.9
    }


def test_gate_takes_the_drain_side_when_larger():
    run = stress.read_log(CASES / "stress_log_a.txt")
    assert stress.device_peak(run, 4, "vgs", "late")[0] == pytest.approx(2.7)
    run = stress.read_log(CASES / "stress_log_b.txt")
    assert stress.device_peak(run, 5, "vgs", "late")[0] == pytest.approx(2.9)


def test_report_prints_figures_drift_and_opaque_cells():
    done = run_report(CASES / "stress_log_a.txt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    for figure in ("lv_vds_v = 1.6000", "lv_vgs_v = 1.6000", "hv_vds_v = 2.4000", "hv_vgs_v = 3.0000",
                   "b3_min_v = -0.1234", "ground_junction_na = 0.0025"):
        assert figure in lines
    assert any(line.startswith("worst hv_vgs: xdut.xpass (sg13_hv_pmos)") for line in lines)
    assert any("lv_vds +10.0 mV" in line for line in lines)
    assert any("xdut.xcell (sg13g2_inv_1)" in line for line in lines)


# BROKEN RUNS

@pytest.mark.parametrize("old, new, message", [
    ("s3_gs_late          =  1.600000e+00 at=  9.300000e-07", "", "measures missing"),
    ("s3_gs_late          =  1.600000e+00 at=  9.300000e-07", "s3_gs_late          =  1.6x0e+00 at=  9.3e-07",
     "not a number"),
    ("s3_gs_late          =  1.600000e+00 at=  9.300000e-07", "s3_gs_late          =  1.600000e+00", "garbled measure"),
    ("s3_gs_late          =  1.600000e+00 at=  9.300000e-07", " meas tran s3_gs_late max stress_pair from=8E-07 to=1E-06 failed!",
     "measure s3_gs_late failed"),
    ("s3_gs_late          =  1.600000e+00 at=  9.300000e-07", "s3_gs_late          =  0.000000e+00 at=  0.000000e+00",
     "outside its window"),
    ("stress end 1E-06", "stress end 9E-07", "not inside the run"),
    ("stress device 4 hv", "stress device 4 lv", "garbled or repeated device"),
    ("stress case 3", "stress case 5", "case 5"),
    ("stress case 3\n", "", "no 'stress case' line"),
    ("No. of Data Rows : 50001", "Warning: Transient op started", "Transient op"),
    ("No. of Data Rows : 50001", "Note: gmin stepping failed", "stepping failed"),
    ("No. of Data Rows : 50001", "Warning : IC on non-existent node - xdut.xcore.xchain.n2, ignored", "non-existent node"),
    ("b3_min              =  -1.234000e-01 at=  9.100000e-07\n", "", "no b3_min measure"),
    ("stress end 1E-06", "stress end 1E-06\ns9_ds_late = 1.0 at= 9e-07", "belongs to no device"),
])
def test_broken_logs_fail(tmp_path, old, new, message):
    with pytest.raises(StressError, match=message):
        stress.read_log(edited_log(tmp_path, old, new))


def test_missing_log_fails(tmp_path):
    with pytest.raises(StressError, match="no such log"):
        stress.read_log(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    with pytest.raises(StressError, match="no 'stress case' line"):
        stress.read_log(path)


def test_stale_device_list_fails():
    run = stress.read_log(CASES / "stress_log_a.txt")
    devices = small_circuit().devices
    stress.check_devices(run, devices)
    with pytest.raises(StressError, match="xdut.xpass"):
        stress.check_devices(run, devices[:-1])


def test_report_exits_non_zero_on_a_missing_log(tmp_path):
    done = run_report(tmp_path / "run.log")
    assert done.returncode == 1
    assert "no such log" in done.stderr


# SEQUENCE

def sequence_log(tmp_path, codes):
    phases = "".join(f"phase{index}_stages_{bit} = {volts:.6e}\n"
                     for index, pair in enumerate(codes, 1) for bit, volts in zip((1, 0), pair))
    return edited_log(tmp_path, "stress case 3\n", f"stress case 64346\nstress vdd 1.2\n{phases}")


def test_sequence_stage_counts():
    low, high = 0.0, 1.2
    assert stress.stage_counts({1: (low, low), 2: (low, high), 3: (high, low), 4: (low, high), 5: (low, low)}, 1.2) \
        == [6, 4, 3, 4, 6]


def test_sequence_that_stops_in_three_stages_fails(tmp_path):
    path = sequence_log(tmp_path, [(0, 0), (0, 1.2), (1.2, 0), (1.2, 0), (1.2, 0)])
    with pytest.raises(StressError, match="6 4 3 3 3"):
        stress.read_log(path)


def test_sequence_with_a_code_between_the_rails_fails(tmp_path):
    path = sequence_log(tmp_path, [(0, 0), (0, 0.6), (1.2, 0), (0, 1.2), (0, 0)])
    with pytest.raises(StressError, match="between the rails"):
        stress.read_log(path)


def test_good_sequence_reads(tmp_path):
    run = stress.read_log(sequence_log(tmp_path, [(0, 0), (0, 1.2), (1.2, 0), (0, 1.2), (0, 0)]))
    assert run.case == stress.SEQUENCE
    assert run.counts == [6, 4, 3, 4, 6]
