"""Peak terminal voltages of every kit MOS device in harvester_analog, for the stress bench."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tools import analog

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/stress.sp"
CIRCUIT = ROOT / "spice/harvester_analog.spice"
TOP = "harvester_analog"
OUTPUT = ROOT / "build/stress.inc"
CONFIG = ROOT / "signoff/harvester.toml"
B3 = "xcore.xchain.b3"
GROUND_SWITCH = "xcore.xchain.xground"

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
KIT_PREFIX = ("sg13_lv_", "sg13_hv_")
STANDARD_CELL = "sg13g2_"
KIT_PASSIVES = ("cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh")
PASSIVE_LETTERS = "rcl"
GROUND = ("0", "gnd")

QUANTITIES = ("ds", "gs", "gd")
WINDOWS = ("early", "late")
CASES = {6: "six stages", 4: "four stages", 3: "three stages", 64346: "sequence 6, 4, 3, 4, 6"}
SEQUENCE = 64346
FIGURES = {"vds": ("ds",), "vgs": ("gs", "gd")}

# Settings whose presets each case starts from; the sequence starts in six stages.
PRESET_STAGES = {4: 4, 3: 3}
DEFAULT_STAGES = 6


class StressError(Exception):
    """A circuit that cannot be flattened, or a log that cannot be read."""


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def kind(self):
        return MOS.search(self.model)[1]

    def nodes(self, quantity):
        return {"ds": (self.drain, self.source), "gs": (self.gate, self.source), "gd": (self.gate, self.drain)}[quantity]


@dataclass
class Subcircuit:
    ports: list
    elements: list  # (name, nodes, model) of instances; (name, None, None) of primitive elements


# NETLIST READING

def logical_lines(text):
    """Lines with comments removed and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]|^[;$]", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(path, found=None, seen=None):
    """Every .subckt in path and the files that it includes."""
    path = Path(path).resolve()
    found = {} if found is None else found
    seen = set() if seen is None else seen
    if path in seen:
        return found
    seen.add(path)
    if not path.is_file():
        raise StressError(f"{path}: no such netlist")
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0] == ".include":
            read_subcircuits(path.parent / words[1].strip("'\""), found, seen)
        elif words[0] == ".subckt":
            if current is not None:
                raise StressError(f"{path}: .subckt {words[1]} inside {current}")
            current = words[1]
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            found[current] = Subcircuit(ports, [])
        elif words[0].startswith(".ends"):
            if current is None:
                raise StressError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current].elements.append(element(words))
    if current is not None:
        raise StressError(f"{path}: .subckt {current} has no .ends")
    return found


def element(words):
    name = words[0]
    if name[0] != "x":
        return name, None, None
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise StressError(f"instance {name} has no nodes or no subcircuit")
    return name, plain[:-1], plain[-1]


def top_instance(deck, top=TOP):
    """Name and nets of the deck's instance of the top subcircuit."""
    path = Path(deck)
    if not path.is_file():
        raise StressError(f"{path}: no such deck")
    found = [line.split() for line in logical_lines(path.read_text())
             if line.startswith("x") and element(line.split())[2] == top]
    if len(found) != 1:
        raise StressError(f"{path}: {len(found)} instances of {top}, expected one")
    name, nets, _ = element(found[0])
    return name, nets


# FLATTENING

def flatten(subcircuits, top, instance, nets, drawn=()):
    """(devices, opaque cells) below one instance of top, with nodes as ngspice names them.

    Below an instance of a drawn cell the extracted netlist is flat and names an inner net by its
    schematic path with underscores (xchain/xs1/mid becomes xchain_xs1_mid). Every finger of an
    extracted device sits on its schematic device's nets, so the schematic devices are measured there.
    """
    if top not in subcircuits:
        raise StressError(f"no subcircuit {top}")
    devices, opaque = [], []

    def walk(name, path, connection, root, relative):
        definition = subcircuits[name]
        if len(connection) != len(definition.ports):
            raise StressError(f"{path}: {len(connection)} nets for the {len(definition.ports)} ports of {name}")
        mapping = dict(zip(definition.ports, connection))

        def net(node):
            if node in GROUND:
                return "0"
            if node in mapping:
                return mapping[node]
            return f"{path}.{node}" if root is None else f"{root}." + "_".join((*relative, node))

        for element_name, nodes, model in definition.elements:
            where = f"{path}.{element_name}"
            if nodes is None:
                if element_name[0] in PASSIVE_LETTERS:
                    continue
                raise StressError(f"{where}: cannot map a primitive element in {name}")
            if model in subcircuits:
                if root is None:
                    inner = (where, ()) if model in drawn else (None, ())
                else:
                    inner = (root, (*relative, element_name))
                walk(model, where, [net(node) for node in nodes], *inner)
            elif MOS.search(model):
                if len(nodes) != 4:
                    raise StressError(f"{where}: {model} with {len(nodes)} nodes, expected drain, gate, source, bulk")
                devices.append(Device(where, model, *(net(node) for node in nodes[:3])))
            elif model.startswith(STANDARD_CELL):
                opaque.append((where, model))
            elif model in KIT_PASSIVES:
                continue
            elif model.startswith(KIT_PREFIX):
                raise StressError(f"{where}: {model} is a kit device but not a MOS that the bench can map")
            else:
                raise StressError(f"{where}: no subcircuit or kit device named {model}")

    walk(top, instance, [("0" if net in GROUND else net) for net in nets], None, ())
    if not devices:
        raise StressError(f"no lv or hv MOS device below {instance}")
    return devices, opaque


def simulated_name(subcircuits, top, instance, name, drawn=()):
    """The ngspice name of a schematic node path such as xdut.xcore.xchain.b3, drawn cells flattened."""
    parts = name.split(".")
    if not drawn:
        return name
    if parts[0] != instance:
        raise StressError(f"{name} is not below {instance}")
    model, index = top, 1
    while index < len(parts) - 1:
        found = [element for element in subcircuits[model].elements if element[0] == parts[index]]
        if not found or found[0][2] not in subcircuits:
            raise StressError(f"{name}: no subcircuit instance {parts[index]} in {model}")
        model = found[0][2]
        index += 1
        if model in drawn:
            return ".".join(parts[:index]) + "." + "_".join(parts[index:])
    return name


def drawn_cells(config):
    """Cells that the configuration simulates from their layout."""
    import tomllib

    path = Path(config)
    if not path.is_file():
        raise StressError(f"{path}: no such configuration")
    settings = tomllib.loads(path.read_text())
    found = {cell["name"].lower() for cell in settings.get("cell", []) if "layout" in cell}
    library = settings.get("library", {})
    if "layout" in library:
        found |= {name.lower() for name in library.get("cells", [])}
    return found


def circuit_devices(deck=DECK, circuit=CIRCUIT, top=TOP, config=CONFIG):
    instance, nets = top_instance(deck, top)
    drawn = drawn_cells(config) if config else set()
    subcircuits = read_subcircuits(circuit)
    return Circuit(instance, subcircuits, top, drawn, *flatten(subcircuits, top, instance, nets, drawn))


@dataclass
class Circuit:
    instance: str
    subcircuits: dict
    top: str
    drawn: set
    devices: list
    opaque: list

    def node(self, name):
        return simulated_name(self.subcircuits, self.top, self.instance, name, self.drawn)


# INCLUDE FOR THE DECK

def vector(node):
    return "0" if node == "0" else f"v({node})"


def preset_lines(circuit):
    """.ic lines for every case, from the presets of the PCE benches scaled by VSTORE."""
    tables = {stages: analog.presets(stages, 1.0) for stages in (6, 4, 3)}
    lines = []
    for node in tables[DEFAULT_STAGES]:
        choices = " : ".join(f"case == {case} ? {tables[stages][node]:.6g}*vstore" for case, stages in PRESET_STAGES.items())
        name = circuit.node(re.sub(r"^xdut\.", f"{circuit.instance}.", node))
        lines.append(f".ic v({name})={{{choices} : {tables[DEFAULT_STAGES][node]:.6g}*vstore}}")
    return lines


def measure_name(index, quantity, window):
    return f"s{index}_{quantity}_{window}"


def include_text(circuit, presets=(), b3=B3, ground_switch=GROUND_SWITCH):
    devices = circuit.devices
    b3 = circuit.node(f"{circuit.instance}.{b3}")
    ground = f"{circuit.instance}.{ground_switch}"
    if ground not in {device.path for device in devices}:
        raise StressError(f"no ground switch {ground} among the devices")
    # The extraction numbers its devices afresh, so the ground switch's junction current can be
    # probed only while its cell is simulated from the schematic.
    junction = None if circuit.node(ground) != ground else f"@n.{ground}.nsg13_hv_nmos[ijd]"

    lines = ["* Generated by tools/stress.py from the deck and the circuits that it includes. Do not edit.", "",
             "* PRESETS", *presets, ""]
    nodes = sorted({node for device in devices for quantity in QUANTITIES for node in device.nodes(quantity)} - {"0"})
    lines += ["* SAVED NODES", *(f".save {vector(node)}" for node in nodes)]
    if junction:
        lines.append(f".save {junction}")

    lines += ["", ".control", "", "* DEVICES"]
    for index, device in enumerate(devices, 1):
        lines.append(f'echo "stress device {index} {device.kind} {device.path} {device.model} '
                     f'{device.drain} {device.gate} {device.source}"')
    for path, model in circuit.opaque:
        lines.append(f'echo "stress opaque {path} {model}"')
    for window in WINDOWS:
        lines.append(f'echo "stress window {window} $&{window}_from $&{window}_to"')
    lines += ["let stress_end = time[length(time)-1]", 'echo "stress end $&stress_end"', ""]

    lines += ["* B3 AND THE GROUND SWITCH", f"meas tran b3_min min {vector(b3)} from=$&late_from to=$&late_to"]
    if junction:
        lines.append(f"meas tran ground_ijd min {junction} from=$&late_from to=$&late_to")
    else:
        lines.append('echo "stress junction extracted"')
    lines.append("")

    # One difference vector for each pair of nodes, shared by every device across that pair.
    pairs = {}
    for index, device in enumerate(devices, 1):
        for quantity in QUANTITIES:
            pairs.setdefault(tuple(sorted(device.nodes(quantity))), []).append((index, quantity))
    lines.append("* PEAKS")
    for (first, second), users in pairs.items():
        if first == second == "0":
            raise StressError(f"device {users[0][0]} has both terminals of its {users[0][1]} on ground")
        lines.append(f"let stress_pair = abs({vector(first)}-{vector(second)})")
        for index, quantity in users:
            for window in WINDOWS:
                lines.append(f"meas tran {measure_name(index, quantity, window)} max stress_pair "
                             f"from=$&{window}_from to=$&{window}_to")
    lines += ["", ".endc"]
    return "\n".join(lines) + "\n"


# LOG READING

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(s\d+_(?:ds|gs|gd)_(?:early|late))\s*=\s*(\S+)\s+at\s*=\s*(\S+)\s*$")
EXTRA = re.compile(rf"^(b3_min|ground_ijd)\s*=\s*(\S+)\s+at\s*=\s*(\S+)\s*$")
PHASE = re.compile(r"^phase(\d+)_stages_([01])\s*=\s*(\S+)\s*$")
PHASE_COUNT = 5
EXPECTED_COUNTS = [6, 4, 3, 4, 6]
CODES = {(0, 0): 6, (0, 1): 4, (1, 0): 3}
FAILED = re.compile(r"^\s*meas\s+tran\s+(\S+).*failed!", re.IGNORECASE)
RUN_TROUBLE = re.compile(r"stepping failed|transient op|timestep too small|simulation\(s\) aborted|non-existent node|^\s*error\b",
                         re.IGNORECASE)


@dataclass
class Run:
    case: int
    devices: dict    # index: Device
    opaque: list
    windows: dict    # window: (from, to)
    peaks: dict      # (index, quantity, window): (volts, time)
    end: float
    b3_min: float
    ground_ijd: float  # None where the ground switch is extracted
    counts: list     # stage count in each phase of the sequence


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise StressError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StressError(f"{what}: {text!r} is not finite")
    return value


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    case, end, vdd, devices, opaque, windows, peaks, extras, codes = None, None, None, {}, [], {}, {}, {}, {}
    junction_probed = True
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        if RUN_TROUBLE.search(line):
            raise StressError(f"{where}: the run reports {line.strip()!r}")
        if failed := FAILED.match(line):
            raise StressError(f"{where}: measure {failed[1]} failed")
        words = line.split()
        if words[:1] == ["stress"]:
            if words[1:2] == ["case"] and len(words) == 3:
                case = int(number(words[2], where))
            elif words[1:2] == ["device"] and len(words) == 9 and MOS.search(words[5]):
                index = int(number(words[2], where))
                device = Device(*words[4:9])
                if device.kind != words[3] or index in devices:
                    raise StressError(f"{where}: garbled or repeated device line")
                devices[index] = device
            elif words[1:2] == ["opaque"] and len(words) == 4:
                opaque.append((words[2], words[3]))
            elif words[1:2] == ["window"] and len(words) == 5 and words[2] in WINDOWS:
                windows[words[2]] = (number(words[3], where), number(words[4], where))
            elif words[1:2] == ["end"] and len(words) == 3:
                end = number(words[2], where)
            elif words[1:2] == ["vdd"] and len(words) == 3:
                vdd = number(words[2], where)
            elif words[1:] == ["junction", "extracted"]:
                junction_probed = False
            else:
                raise StressError(f"{where}: garbled stress line {line.strip()!r}")
        elif line.startswith("s") and "=" in line and re.match(r"s\d+_", line):
            found = MEASURE.match(line)
            if not found:
                raise StressError(f"{where}: garbled measure line {line.strip()!r}")
            index, quantity, window = found[1][1:].split("_")
            key = (int(index), quantity, window)
            if key in peaks:
                raise StressError(f"{where}: measure {found[1]} printed twice")
            peaks[key] = (number(found[2], where), number(found[3], where))
        elif found := EXTRA.match(line):
            extras[found[1]] = number(found[2], where)
        elif found := PHASE.match(line):
            codes.setdefault(int(found[1]), [None, None])[1 - int(found[2])] = number(found[3], where)

    if case is None:
        raise StressError(f"{path}: no 'stress case' line, so not a stress run or cut short")
    if case not in CASES:
        raise StressError(f"{path}: case {case} is none of {', '.join(map(str, CASES))}")
    if not devices:
        raise StressError(f"{path}: no device lines")
    if set(windows) != set(WINDOWS):
        raise StressError(f"{path}: windows {sorted(windows)} printed, expected {list(WINDOWS)}")
    if end is None:
        raise StressError(f"{path}: no end time printed")
    for window, (start, stop) in windows.items():
        if not 0 <= start < stop <= end * (1 + 1e-9):
            raise StressError(f"{path}: window {window} from {start:g} to {stop:g} s is not inside the run, which ends at {end:g} s")

    expected = {(index, quantity, window) for index in devices for quantity in QUANTITIES for window in WINDOWS}
    missing = sorted(expected - set(peaks))
    if missing:
        index, quantity, window = missing[0]
        raise StressError(f"{path}: {len(missing)} measures missing, the first {measure_name(index, quantity, window)} of {devices[index].path}")
    unknown = sorted(set(peaks) - expected)
    if unknown:
        raise StressError(f"{path}: measure {measure_name(*unknown[0])} belongs to no device line")
    for (index, quantity, window), (volts, time) in peaks.items():
        start, stop = windows[window]
        span = stop - start
        if volts < 0 or not start - 1e-6 * span <= time <= stop + 1e-6 * span:
            raise StressError(f"{path}: {measure_name(index, quantity, window)} reads {volts:g} V at {time:g} s, "
                              f"outside its window {start:g} to {stop:g} s")
    for name in ("b3_min", "ground_ijd") if junction_probed else ("b3_min",):
        if name not in extras:
            raise StressError(f"{path}: no {name} measure")
    counts = []
    if case == SEQUENCE:
        if vdd is None:
            raise StressError(f"{path}: no 'stress vdd' line in a sequence run")
        if sorted(codes) != list(range(1, PHASE_COUNT + 1)) or any(None in pair for pair in codes.values()):
            raise StressError(f"{path}: the stage code of the {PHASE_COUNT} phases is incomplete")
        counts = stage_counts({phase: tuple(pair) for phase, pair in codes.items()}, vdd)
        if counts != EXPECTED_COUNTS:
            raise StressError(f"{path}: the FSM went through {' '.join(map(str, counts))} stages, "
                              f"not {' '.join(map(str, EXPECTED_COUNTS))}")
    return Run(case, devices, opaque, windows, peaks, end, extras["b3_min"], extras.get("ground_ijd"), counts)


def stage_counts(codes, vdd):
    """Stage count of each phase from the STAGES_1 and STAGES_0 levels."""
    counts = []
    for phase in sorted(codes):
        bits = []
        for volts in codes[phase]:
            if 0.2 * vdd < volts < 0.8 * vdd:
                raise StressError(f"phase {phase}: a STAGES bit at {volts:g} V is between the rails")
            bits.append(int(volts > 0.5 * vdd))
        if tuple(bits) not in CODES:
            raise StressError(f"phase {phase}: STAGES {bits[0]}{bits[1]} is no setting")
        counts.append(CODES[tuple(bits)])
    return counts


# FIGURES

def device_peak(run, index, figure, window):
    """Peak of one device in one window: |Vds|, or the larger of |Vgs| and |Vgd|, with its time."""
    return max((run.peaks[(index, quantity, window)] for quantity in FIGURES[figure]), key=lambda peak: peak[0])


def worst(run, kind, figure, window):
    """(volts, time, device) of the device of that kind with the highest peak; the first listed wins a tie."""
    best = None
    for index in sorted(run.devices):
        device = run.devices[index]
        if device.kind != kind:
            continue
        volts, time = device_peak(run, index, figure, window)
        if best is None or volts > best[0]:
            best = (volts, time, device)
    return best


def figures(run, window="late"):
    """{lv_vds_v: (volts, time, device), ...} for the kinds that the run has."""
    found = {}
    for kind in ("lv", "hv"):
        for figure in FIGURES:
            result = worst(run, kind, figure, window)
            if result is None:
                raise StressError(f"the run has no {kind} device")
            found[f"{kind}_{figure}_v"] = result
    return found


def report(run):
    lines = [f"stress bench, {CASES[run.case]}: {len(run.devices)} devices "
             f"({sum(d.kind == 'lv' for d in run.devices.values())} lv, {sum(d.kind == 'hv' for d in run.devices.values())} hv)"]
    late, early = figures(run, "late"), figures(run, "early")
    start, stop = run.windows["late"]
    lines.append(f"peaks from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    for name, (volts, time, device) in late.items():
        lines.append(f"{name} = {volts:.4f}")
    for name, (volts, time, device) in late.items():
        lines.append(f"worst {name.removesuffix('_v')}: {device.path} ({device.model}) at {time * 1e6:.4f} us, "
                     f"drain {device.drain}, gate {device.gate}, source {device.source}")
    start, stop = run.windows["early"]
    if run.case == SEQUENCE:
        lines.append(f"in six stages before the first change ({start * 1e6:.3f} to {stop * 1e6:.3f} us): "
                     + ", ".join(f"{name.removesuffix('_v')} {early[name][0]:.4f} V" for name in late))
    else:
        lines.append("peaks moved between the last two windows: "
                     + ", ".join(f"{name.removesuffix('_v')} {1e3 * (late[name][0] - early[name][0]):+.1f} mV" for name in late))
    lines.append(f"b3_min_v = {run.b3_min:.4f}")
    if run.ground_ijd is None:
        lines.append("ground switch junction current not measured: the extracted core renames its devices")
    else:
        # Forward current flows from the substrate into the drain, so PSP's ijd reads negative.
        lines.append(f"ground_junction_na = {max(0.0, -run.ground_ijd) * 1e9:.4g}")
    if run.case == SEQUENCE:
        lines.append(f"stage counts in the five phases: {' '.join(map(str, run.counts))}")
    cells = ", ".join(f"{path} ({model})" for path, model in run.opaque) or "none"
    lines.append(f"standard cells not checked, opaque on VDD: {cells}")
    if run.case == SEQUENCE:
        lines.append("the FSM's d_cosim logic and its sg13g2 buffers sit outside harvester_analog and are not checked")
    return lines


def check_devices(run, devices):
    """The log must list exactly the devices that the circuit has now."""
    listed = {device.path: device for device in run.devices.values()}
    present = {device.path: device for device in devices}
    if listed != present:
        changed = sorted(set(listed) ^ set(present)) or sorted(path for path in listed if listed[path] != present[path])
        raise StressError(f"the run's devices differ from the circuit's ({changed[0]} first); run make to rebuild build/stress.inc")


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.stress")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("measures", help="write the stress include")
    write.add_argument("-o", "--output", default=OUTPUT)
    read = commands.add_parser("report", help="print the figures of a stress run's log")
    read.add_argument("log", nargs="?", help="default: $SIGNOFF_DIR/run.log")
    for command in (write, read):
        command.add_argument("--deck", default=DECK)
        command.add_argument("--circuit", default=CIRCUIT)
        command.add_argument("--top", default=TOP)
        command.add_argument("--config", default=CONFIG, help="signoff configuration that names the drawn cells; '' for none")
    arguments = parser.parse_args(argv)

    try:
        circuit = circuit_devices(arguments.deck, arguments.circuit, arguments.top, arguments.config)
        if arguments.command == "measures":
            output = Path(arguments.output)
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(include_text(circuit, preset_lines(circuit)))
            return 0
        log = arguments.log
        if log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise StressError("no log named and SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        run = read_log(log)
        check_devices(run, circuit.devices)
        print("\n".join(report(run)))
        return 0
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
