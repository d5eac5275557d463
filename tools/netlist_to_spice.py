#!/usr/bin/env python3
"""Write an ngspice subcircuit of kit standard cells from a Yosys JSON netlist."""

import argparse
import json
import os
import re
import sys

POWER_PINS = ("VDD", "VSS")
DEFAULT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


# KIT SUBCIRCUITS

def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, keyed by cell name."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from error

    # Join continuation lines first, since a long pin list may wrap.
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells = {}
    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


# NET NAMES

def spice_name(name):
    """Bus bits become NAME_INDEX and any other odd character an underscore."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_index(entry, position):
    offset = entry.get("offset", 0)
    if entry.get("upto", 0):
        return offset + len(entry["bits"]) - 1 - position
    return offset + position


def bit_names(name, entry):
    """Names of a port or net's bits, left to right as declared."""
    bits = entry["bits"]
    # A bit split off a bus by splitnets keeps its index in the name.
    if len(bits) == 1 and (re.search(r"\[\d+\]$", name)
                           or (entry.get("offset", 0) == 0 and not entry.get("upto", 0))):
        return [(bits[0], spice_name(name))]
    # Yosys lists bits from the right end of the declaration.
    return [(bits[i], f"{spice_name(name)}_{bit_index(entry, i)}") for i in reversed(range(len(bits)))]


def name_nets(module):
    """Map every bit number to one SPICE node, ports first."""
    names = {}
    taken = set(POWER_PINS)
    port_nodes = []

    for port, entry in module["ports"].items():
        for bit, node in bit_names(port, entry):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(
                    f"ports {names[bit]} and {node} are the same net; buffer one of them")
            if node in taken:
                raise NetlistError(f"port name {node} clashes with another port or a power pin")
            names[bit] = node
            taken.add(node)
            port_nodes.append(node)

    for net, entry in sorted(module.get("netnames", {}).items()):
        if entry.get("hide_name", 0):
            continue
        for bit, node in bit_names(net, entry):
            if isinstance(bit, int) and bit not in names and node not in taken:
                names[bit] = node
                taken.add(node)

    return names, taken, port_nodes


# CONVERSION

def convert(netlist, cells, top=None):
    modules = netlist.get("modules", {})
    if top is None:
        tops = [name for name, module in modules.items()
                if int(module.get("attributes", {}).get("top", 0) or 0)]
        if len(tops) != 1:
            raise NetlistError("cannot tell the top module; give --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]

    names, taken, port_nodes = name_nets(module)

    def node(bit, instance, pin):
        if bit in ("x", "z"):
            raise NetlistError(f"pin {pin} of {instance} is unconnected")
        if bit in ("0", "1"):
            raise NetlistError(f"pin {pin} of {instance} is tied to constant {bit}; map it to a tie cell")
        if bit not in names:
            name = f"net{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    lines = []
    used_instances = set()
    for count, (instance, cell) in enumerate(sorted(module.get("cells", {}).items())):
        cell_type = cell["type"]
        if cell_type not in cells:
            raise NetlistError(f"cell {instance} has type {cell_type}, which the cell library lacks")
        connections = cell.get("connections", {})
        pins = cells[cell_type]

        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"{instance} ({cell_type}) connects pins {', '.join(extra)} that the cell lacks")

        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of {instance} ({cell_type}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} ({cell_type}) is {len(bits)} bits wide")
            nodes.append(node(bits[0], f"{instance} ({cell_type})", pin))

        label = spice_name(instance) if not instance.startswith("$") else f"c{count}"
        label = "X" + label.lstrip("_")
        while label in used_instances:
            label += "_"
        used_instances.add(label)
        lines.append(" ".join([label] + nodes + [cell_type]))

    return top, port_nodes, lines


def write_spice(path, source, creator, top, port_nodes, lines):
    text = [f"* Generated by tools/netlist_to_spice.py from {source} ({creator}); do not edit",
            "",
            f".subckt {top} {' '.join(port_nodes + list(POWER_PINS))}"]
    text += lines
    text += [".ends", ""]
    try:
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(text))
    except OSError as error:
        raise NetlistError(f"cannot write {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the one marked top)")
    parser.add_argument("--cells", help="kit standard-cell SPICE library "
                        "(default: $PDK_ROOT/" + DEFAULT_CELLS + ")")
    arguments = parser.parse_args(argv)

    try:
        cells_path = arguments.cells
        if cells_path is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set; give --cells")
            cells_path = os.path.join(os.environ["PDK_ROOT"], DEFAULT_CELLS)
        cells = read_cell_pins(cells_path)

        try:
            with open(arguments.netlist, encoding="utf-8") as handle:
                netlist = json.load(handle)
        except OSError as error:
            raise NetlistError(f"cannot read netlist {arguments.netlist}: {error.strerror}") from error
        except json.JSONDecodeError as error:
            raise NetlistError(f"{arguments.netlist} is not valid JSON: {error}") from error

        top, port_nodes, lines = convert(netlist, cells, arguments.top)
        creator = netlist.get("creator", "unknown tool").split(" (")[0]
        write_spice(arguments.output, arguments.netlist, creator, top, port_nodes, lines)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
