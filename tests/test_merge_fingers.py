import pytest

from pathlib import Path

from tools import merge_fingers
from tools.merge_fingers import MergeError, merge

CASES = Path(__file__).parent / "cases"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameter(words, key):
    return next(word.split("=", 1)[1] for word in words if word.startswith(f"{key}="))


def test_two_fingers_in_either_orientation_become_one_device():
    lines, (fingers, count) = merge((CASES / "merge_fingers.spice").read_text().splitlines())
    assert (fingers, count) == (3, 2)
    joined = devices(lines)[0]
    assert joined[:6] == ["X0", "A", "G", "B", "A", "sg13_lv_pmos"]
    assert float(parameter(joined, "w")) == pytest.approx(4e-6)
    assert parameter(joined, "ng") == "2"
    # X1 has B as its drain: its drain area belongs to the joined device's source side.
    assert float(parameter(joined, "ad")) == pytest.approx(0.38e-12 + 0.38e-12)
    assert float(parameter(joined, "as")) == pytest.approx(0.68e-12 + 0.68e-12)
    assert float(parameter(joined, "pd")) == pytest.approx(2 * 2.38e-6)


def test_other_lines_are_kept_in_place():
    lines, _ = merge((CASES / "merge_fingers.spice").read_text().splitlines())
    assert "X3 A B cap_cmim l=10u w=10u" in lines
    assert "Cw0 A VSS 1.5e-15" in lines
    assert lines[-1] == ".ends cell"
    single = devices(lines)[1]
    assert single[0] == "X2" and parameter(single, "ng") == "1"


def test_different_gate_nets_are_not_joined():
    text = ["X0 A G B A sg13_lv_pmos w=2u l=0.13u", "X1 A H B A sg13_lv_pmos w=2u l=0.13u"]
    assert merge(text)[1] == (2, 2)


def test_device_with_ng_already_is_refused():
    with pytest.raises(MergeError, match="already has ng"):
        merge(["X0 A G B A sg13_lv_pmos w=2u l=0.13u ng=2"])


def test_garbled_value_is_refused():
    with pytest.raises(MergeError, match="cannot read"):
        merge(["X0 A G B A sg13_lv_pmos w=2q l=0.13u"])


def test_missing_netlist_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_netlist_without_devices_fails(tmp_path, capsys):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt x A\nC1 A 0 1f\n.ends x\n")
    assert merge_fingers.main([str(path), "-o", str(tmp_path / "out.spice")]) == 1
    assert "no kit MOS" in capsys.readouterr().err
