"""Decks around harvester_analog for the Python-driven runs (pce bench, threshold sweeps)."""

import os
import re
import subprocess
from pathlib import Path

from tools import waves

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("spice/harvester_analog.spice",)
RF_HZ = 868e6
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# EN6, EN4, EN3, ES, EG, THSEL of each FSM state, once its switches have settled
STATES = {"S6": (1, 0, 0, 0, 0, 0), "S4H": (0, 1, 0, 0, 0, 1), "S3": (0, 0, 1, 1, 1, 1), "S4L": (0, 1, 0, 0, 0, 0)}
STAGES = {"S6": 6, "S4H": 4, "S4L": 4, "S3": 3}
SETTLED_STATE = {6: "S6", 4: "S4L", 3: "S3"}


# The kit's MOS models are OSDI devices, which get no gmin, so the chain's off diodes leave its nodes
# without a DC path. At slow_cold the operating point then failed and ngspice's transient fallback
# dropped the presets. A 100 GOhm shunt at every node (10 pA per volt) lets it converge.
SHUNT = ".option rshunt=1e11"


class RunError(Exception):
    """ngspice failed, or a run gave nothing to measure."""


def strip_includes(text):
    return re.sub(r"(?im)^\.include\s.*$", "", text)


def parents():
    """The levels above the leaf cells without their .include lines, for decks that take the leaves from a netlist."""
    return "\n".join(strip_includes((ROOT / name).read_text()) for name in PARENTS)


def core_is_flat(text):
    """True if rect_core in a netlist is flat (an extraction), false if it instantiates dickson6."""
    body = re.search(r"(?ims)^\.subckt\s+rect_core\b(.*?)^\.ends", text)
    if not body:
        raise RunError("the netlist has no subcircuit rect_core")
    return not re.search(r"(?im)^x\S*\s.*\bdickson6\s*$", body[1])


def presets(stages, vstore, flat=False):
    """DC estimates of the chain's nodes in a setting: equal steps over the active stages.

    With flat, the nodes inside dickson6 carry the names of a flat extraction (x1.n becomes x1_n):
    ngspice ignores an .ic on a node that it does not have, with only a warning.
    """
    if stages == 6:
        levels = {node: step * vstore / 6 for node, step in
                  {"n1": 1, "n2": 2, "t3": 3, "b3": 3, "t4": 4, "n5": 5, "t6": 6}.items()}
    elif stages == 4:
        # The idle pair starts with no step across it: preset above VSTORE, its charge would leave
        # through the clamp and read as harvested power for microseconds.
        levels = {"n1": vstore / 4, "n2": vstore / 2, "t3": 0.75 * vstore, "b3": 0.75 * vstore, "t4": vstore,
                  "n5": vstore, "t6": vstore}
    elif stages == 3:
        levels = {"n1": vstore / 3, "n2": 2 * vstore / 3, "t3": vstore, "b3": 0.0, "t4": vstore / 3,
                  "n5": 2 * vstore / 3, "t6": vstore}
    else:
        raise ValueError(f"no setting of {stages} stages")
    levels["b5"] = levels["t4"]
    below = {"xs1": 0.0, "xs2": levels["n1"], "xs3": levels["n2"], "xs4": levels["b3"], "xs5": levels["b5"], "xs6": levels["n5"]}
    above = {"xs1": "n1", "xs2": "n2", "xs3": "t3", "xs4": "t4", "xs5": "n5", "xs6": "t6"}
    # Taps are ports of dickson6, so they carry rect_core's names; N1 and VMAX are harvester_analog's.
    joint = "_" if flat else "."
    found = {}
    for node, volts in levels.items():
        if node == "n1":
            found["xdut.n1"] = volts
        elif node in ("t3", "t4", "t6"):
            found[f"xdut.xcore.{node}"] = volts
        else:
            found[f"xdut.xcore.xchain{joint}{node}"] = volts
    for stage, low in below.items():
        found[f"xdut.xcore.xchain{joint}{stage}{joint}mid"] = (low + levels[above[stage]]) / 2
    found["xdut.vmax"] = max(vstore, levels["t6"])
    return found


def harvester_deck(models, cells, state, prf_dbm, vstore, vdd, ibias, lo, hi, stop_s, output, vmon_start,
                   step_s=20e-12, extra_save=(), board=None, flat_core=False):
    """One transient of harvester_analog in a fixed state, with the board source and match, from preset nodes.

    models and cells are lines that load the kit and the circuit; lo and hi are threshold voltages or
    parameter expressions. flat_core names the presets for an extracted rect_core.
    """
    en6, en4, en3, es, eg, thsel = STATES[state]
    vectors = " ".join(("v(vstore)", "i(vstore)", "v(vdd)", "i(vdd)", "v(vmon)", "v(cs)", *extra_save))
    lines = [f"* harvester_analog in {state}, {prf_dbm:g} dBm, bias {ibias}", *models, *cells,
             f".include {board or ROOT / 'benches/board.inc'}",
             f".param prf_dbm={prf_dbm} vstore={vstore} vdd={vdd}",
             "xsource PORT 0 rf_source prf_dbm={prf_dbm}",
             "xmatch PORT RF 0 lmatch",
             "xdut RF VSTORE VDD 0 IBIAS VTH_LO VTH_HI PD EN6 EN4 EN3 ES EG THSEL VMON CS harvester_analog",
             "vstore VSTORE 0 {vstore}",
             "vdd VDD 0 {vdd}",
             f"xbias VSTORE IBIAS bias_source ibias={ibias}",
             f"vlo LO_DRIVE 0 {lo}", "rlo LO_DRIVE VTH_LO 10k",
             f"vhi HI_DRIVE 0 {hi}", "rhi HI_DRIVE VTH_HI 10k"]
    for name, level in (("en6", en6), ("en4", en4), ("en3", en3), ("es", es), ("eg", eg), ("thsel", thsel), ("pd", 0)):
        lines += [f"v{name} {name.upper()}_DRIVE 0 {{{level}*vdd}}", f"r{name} {name.upper()}_DRIVE {name.upper()} 1k"]
    start = presets(STAGES[state], vstore, flat_core) | {"vmon": vmon_start}
    lines += [SHUNT, ".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in start.items()),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran {step_s:g} {stop_s:g} 0 {step_s:g}", f"wrdata {output} {vectors}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, *names):
    """Run a deck in folder with one ngspice thread; returns the columns of NAME.txt."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    bad = re.search(r"(?im)^\s*error\b.*$|^.*(timestep too small|simulation\(s\) aborted).*$", done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice failed in {name}: {bad[0].strip() if bad else f'exit code {done.returncode}'}; see {log}")
    # A preset on a node that the netlist does not have is only a warning in ngspice, and the run
    # would start from its operating point there instead.
    lost = re.search(r"(?im)^.*IC on non-existent node.*$", done.stdout + done.stderr)
    if lost:
        raise RunError(f"a preset of {name} names no node of its netlist: {lost[0].strip()}; see {log}")
    return waves.read(folder / f"{name}.txt", *names)
