"""Preset names of tools/analog.py for the schematic and the extracted rectifier core."""

import pytest

from tools import analog

SCHEMATIC = """.subckt rect_core RF VSTORE
xchain RF N1 T3 dickson6
.ends rect_core
"""

FLAT = """.subckt rect_core RF VSTORE
Xm1 xchain_n2 RF VSS VSS sg13_lv_pmos w=4u l=0.13u
.ends rect_core
"""


def test_the_schematic_core_is_hierarchical_and_the_extraction_flat():
    assert not analog.core_is_flat(SCHEMATIC)
    assert analog.core_is_flat(FLAT)


def test_a_netlist_without_the_core_is_refused():
    with pytest.raises(analog.RunError):
        analog.core_is_flat(".subckt other A\n.ends\n")


def test_flat_presets_join_the_inner_names_with_underscores():
    nested = analog.presets(3, 2.0)
    flat = analog.presets(3, 2.0, flat=True)
    assert nested["xdut.xcore.xchain.n2"] == flat["xdut.xcore.xchain_n2"]
    assert nested["xdut.xcore.xchain.xs4.mid"] == flat["xdut.xcore.xchain_xs4_mid"]
    # Ports of rect_core and harvester_analog keep their names.
    assert flat["xdut.xcore.t3"] == nested["xdut.xcore.t3"] and "xdut.n1" in flat


def test_a_lost_preset_fails_the_run(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Warning : IC on non-existent node - xdut.xcore.xchain.n2, ignored\n"
        stderr = ""

    monkeypatch.setattr(analog.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(analog.RunError, match="names no node"):
        analog.run(tmp_path, "deck", "* deck\n.end\n")
