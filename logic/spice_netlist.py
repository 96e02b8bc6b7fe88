#!/usr/bin/env python3
"""Type the synthesized fd_ctrl gate netlist out as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

TOP = "fd_ctrl"
PORTS = (["CLK", "EN", "PORB"] + [f"THR{i}" for i in range(4)] + ["DIVEN", "CLKEN"]
         + [f"SEL{i}" for i in range(16)] + [f"CB{i}" for i in range(4)])
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


def read_cell_ports(kit_spice):
    """Return the port order of every .subckt in the kit's standard-cell netlist."""
    ports = {}
    current = None
    with open(kit_spice) as handle:
        for line in handle:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = words[2:]
            elif words[0] == "+" and current is not None:
                ports[current].extend(words[1:])
            elif words[0].startswith("+") and current is not None:
                ports[current].extend([words[0][1:]] + words[1:])
            else:
                current = None
    if not ports:
        raise NetlistError(f"no .subckt found in {kit_spice}")
    return ports


def spice_name(name):
    """Flatten a Yosys net name such as settle_count[3] into settle_count_3."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def name_nets(module):
    """Map every bit number to a net name, ports first, then public wires."""
    names = {}
    ports = module["ports"]

    expected = set(PORTS)
    found = set()
    for port, info in ports.items():
        for index, bit in enumerate(info["bits"]):
            pin = port if len(info["bits"]) == 1 else f"{port}{index}"
            found.add(pin)
            if not isinstance(bit, int):
                raise NetlistError(f"port {pin} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {pin} share one net, a buffer is needed")
            names[bit] = pin
    if found != expected:
        missing = sorted(expected - found)
        extra = sorted(found - expected)
        raise NetlistError(f"port mismatch, missing {missing}, unexpected {extra}")

    used = set(names.values())
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            base = wire if len(info["bits"]) == 1 else f"{wire}[{index}]"
            net = spice_name(base)
            if net in used:
                net = f"{net}_{bit}"
            names[bit] = net
            used.add(net)
    return names


def wrap(words, indent="+ "):
    lines = []
    line = words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = indent + word
        else:
            line += " " + word
    lines.append(line)
    return lines


def build(netlist_json, kit_spice):
    with open(netlist_json) as handle:
        design = json.load(handle)
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"module {TOP} not found in {netlist_json}")
    module = design["modules"][TOP]
    cell_ports = read_cell_ports(kit_spice)
    names = name_nets(module)

    def net(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit!r}, map constants to tie cells")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    instances = []
    counts = {}
    for index, (cell, info) in enumerate(module["cells"].items()):
        kind = info["type"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {cell} has type {kind}, which is not a kit cell")
        connections = info["connections"]
        library_ports = design["modules"].get(kind, {}).get("ports", {})
        directions = {pin: port["direction"] for pin, port in library_ports.items()}
        unknown = set(connections) - set(cell_ports[kind])
        if unknown:
            raise NetlistError(f"cell {cell} ({kind}) uses pins {sorted(unknown)} that the kit lacks")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {cell} is {len(bits)} bits wide")
                nodes.append(net(bits[0], f"pin {pin} of cell {cell}"))
            elif directions.get(pin) == "output":
                nodes.append(f"open_{index}_{pin}")
            else:
                raise NetlistError(f"input pin {pin} of cell {cell} ({kind}) is unconnected")
        instances.append(wrap([f"X{index}"] + nodes + [kind]))
        counts[kind] = counts.get(kind, 0) + 1

    lines = [
        f"* {TOP}: generated by logic/spice_netlist.py from the Yosys netlist of rtl/{TOP}.sv.",
        "* Do not edit. Rebuild with logic/synth.tcl and logic/spice_netlist.py.",
        f"* {len(instances)} cells: " + ", ".join(f"{kind.split('__')[1]} {count}"
                                                   for kind, count in sorted(counts.items())),
    ]
    lines += wrap([".subckt", TOP] + PORTS + ["VDD", "VSS"])
    for instance in instances:
        lines += instance
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("output", help="SPICE file to write, normally ip/fd_ctrl.sp")
    parser.add_argument("--kit-spice", default=None,
                        help="standard-cell SPICE of the kit (default under $PDK_ROOT)")
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            parser.error("PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                                 "sky130_fd_sc_hd.spice")

    try:
        text = build(args.netlist, kit_spice)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
