import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PARTS = ["Makefile", "rtl", "tb", "benches/stage_fsm_cosim.v", "tools/netlist_to_spice.py"]


def project_copy(tmp_path):
    for part in PARTS:
        source = ROOT / part
        target = tmp_path / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    return tmp_path


def run_bench(project):
    return subprocess.run(["bash", "tb/run.sh"], cwd=project, capture_output=True, text=True, timeout=600)


def test_clean_design_prints_zero_as_its_last_line(tmp_path):
    result = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "failures = 0"
    assert sum(line.startswith("failures = ") for line in lines) == 1
    assert len([line for line in lines if " failures (" in line]) == 4


# RUNS THAT CANNOT BE COUNTED

@pytest.mark.parametrize("case, message", [
    ("logic_tb_no_count.sv", "printed 0 count lines"),
    ("logic_tb_two_counts.sv", "printed 2 count lines"),
    ("logic_tb_stopped.sv", "stopped"),
    ("logic_tb_garbled.sv", "does not compile"),
])
def test_uncounted_run_fails_without_a_count(tmp_path, case, message):
    project = project_copy(tmp_path)
    shutil.copy(CASES / case, project / "tb" / "stage_fsm_reset_tb.sv")
    result = run_bench(project)
    assert result.returncode != 0
    assert message in result.stderr
    assert "failures = " not in result.stdout


def test_design_that_does_not_synthesise_fails(tmp_path):
    project = project_copy(tmp_path)
    rtl = project / "rtl" / "stage_fsm.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_bench(project)
    assert result.returncode != 0
    assert "make rtl cosim stopped" in result.stderr
    assert "failures = " not in result.stdout
