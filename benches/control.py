#!/usr/bin/env python3
"""fd_ctrl's registers in the running state, stepped as rtl/fd_ctrl.sv steps them, and the .ic lines
that start the whole detector there."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "fd_ctrl.sv"
NETLIST = ROOT / "ip" / "fd_ctrl.sp"

FLOP = "sky130_fd_sc_hd__dfrtn_1"
# The master latch of sky130_fd_sc_hd__dfrtn_1 holds the complement of D on this node. While the
# logic clock is low the slave is transparent, so Q follows it.
MASTER = "a_543_47#"
# the flop's pins in the kit's order, Q last
FLOP_PINS = 8

REGISTERS = {"enable_meta": 1, "DIVEN": 1, "settle_lfsr": 10, "settle_match": 3, "settle_done": 1, "CLKEN": 1}
PORTS = ("DIVEN", "CLKEN")

# fd_clkbuf samples CLKEN on a falling edge of CLK and holds the sample on ARMEDB, which no DC
# operating point defines while CLKEN is high and CLK low. A running start sets it low, as the
# first edge after CLKEN leaves it.
SAMPLER = "armedb"


class StateError(ValueError):
    pass


def settle_state(rtl_text):
    """SETTLE_STATE of the RTL, the LFSR state that ends the count."""
    match = re.search(r"SETTLE_STATE\s*=\s*10'b([01_]+)\s*;", rtl_text)
    if not match:
        raise StateError("the RTL gives no 10-bit SETTLE_STATE")
    bits = match.group(1).replace("_", "")
    if len(bits) != 10:
        raise StateError(f"SETTLE_STATE has {len(bits)} bits, not 10")
    return int(bits, 2)


def step(registers, target):
    """Registers after one falling edge of the logic clock with EN high, as the RTL's always_ff blocks."""
    lfsr = registers["settle_lfsr"]
    feedback = registers["DIVEN"] & (1 - ((lfsr >> 9 & 1) ^ (lfsr >> 6 & 1)))
    match = (
        int(lfsr >> 7 == target >> 7) << 2
        | int((lfsr >> 4 & 0b111) == (target >> 4 & 0b111)) << 1
        | int((lfsr & 0b1111) == (target & 0b1111))
    )
    return {
        "enable_meta": 1,
        "DIVEN": registers["enable_meta"],
        "settle_lfsr": (lfsr << 1 & 0x3FF) | feedback,
        "settle_match": match,
        "settle_done": registers["settle_done"] | int(registers["settle_match"] == 0b111),
        "CLKEN": registers["settle_done"],
    }


def running_state(rtl_text, limit=4096):
    """Registers once CLKEN has risen, and the number of logic clock falling edges from enable to it.

    Every register starts cleared, as the reset while EN is low leaves it. CLKEN closes the clock
    gate, so these values then hold."""
    target = settle_state(rtl_text)
    registers = dict.fromkeys(REGISTERS, 0)
    for edge in range(1, limit + 1):
        registers = step(registers, target)
        if registers["CLKEN"]:
            return registers, edge
    raise StateError(f"CLKEN has not risen after {limit} edges")


def _subckt(netlist_text, name):
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise StateError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", body.group(0)).splitlines()


def register_bit(net):
    """Register and bit that a flop's Q net carries (settle_lfsr_3 is bit 3 of settle_lfsr)."""
    if REGISTERS.get(net) == 1:
        return net, 0
    match = re.fullmatch(r"(\w+?)_(\d+)", net)
    if match and match.group(1) in REGISTERS and int(match.group(2)) < REGISTERS[match.group(1)]:
        return match.group(1), int(match.group(2))
    raise StateError(f"flop output {net} is no register bit of fd_ctrl")


def flops(netlist_text):
    """Each flop of fd_ctrl with the register bit on its Q: {instance: (Q net, register, bit)}.

    This is the one place that ties flop instances to registers. Every register bit must be held
    by exactly one flop."""
    found = {}
    held = {}
    for line in _subckt(netlist_text, "fd_ctrl"):
        words = line.split()
        if not words or words[-1].lower() != FLOP:
            continue
        if len(words) != FLOP_PINS + 2:
            raise StateError(f"flop {words[0]} has {len(words) - 2} pins, not {FLOP_PINS}")
        net = words[-2]
        name, bit = register_bit(net)
        if (name, bit) in held:
            raise StateError(f"flops {held[name, bit]} and {words[0]} both hold {name}[{bit}]")
        held[name, bit] = words[0]
        found[words[0]] = (net, name, bit)
    missing = [f"{name}[{bit}]" for name, width in REGISTERS.items() for bit in range(width) if (name, bit) not in held]
    if missing:
        raise StateError("no flop holds " + ", ".join(missing))
    return found


def flop_levels(netlist_text, registers):
    """Logic level of each flop's Q net in the given register state: {Q net: 0 or 1}."""
    return {net: registers[name] >> bit & 1 for net, name, bit in flops(netlist_text).values()}


def initial_conditions(netlist_text, registers, vdd, path="xdut.xctrl", clock="xdut.xclock"):
    """.ic lines that set the master node of every flop of fd_ctrl, instanced at `path`, and the
    CLKEN sampler of fd_clkbuf, instanced at `clock`."""
    lines = []
    for instance, (net, name, bit) in sorted(flops(netlist_text).items(), key=lambda item: _number(item[0])):
        master = vdd if not registers[name] >> bit & 1 else 0
        label = name if REGISTERS[name] == 1 else f"{name}[{bit}]"
        lines.append(f".ic v({path}.{instance.lower()}.{MASTER})={master}   $ {label}")
    armed = 0 if registers["CLKEN"] else vdd
    lines.append(f".ic v({clock}.{SAMPLER})={armed}   $ fd_clkbuf sampler")
    return lines


def _number(instance):
    digits = re.sub(r"\D", "", instance)
    return (int(digits) if digits else -1, instance)


def outputs(registers, code):
    """Levels of fd_ctrl's outputs for threshold code `code`, decoded as the RTL does."""
    if not 0 <= code < 16:
        raise StateError(f"threshold code {code} out of range")
    enabled = registers["DIVEN"]
    levels = {"DIVEN": enabled, "CLKEN": registers["CLKEN"]}
    levels.update({f"SEL{tap}": int(bool(enabled) and tap == code) for tap in range(16)})
    levels.update({f"CB{bit}": enabled & (code >> bit & 1) for bit in range(4)})
    return levels


def probes(netlist_text, registers, code, top="xdut"):
    """Every node to check in the running state with its expected level: fd_ctrl's outputs on
    fd_top's nets and every flop's Q net inside fd_ctrl."""
    expected = {f"{top}.{port.lower()}": level for port, level in outputs(registers, code).items()}
    for net, level in flop_levels(netlist_text, registers).items():
        node = f"{top}.{net.lower()}" if net in PORTS else f"{top}.xctrl.{net.lower()}"
        expected[node] = level
    return expected


def state_errors(expected, levels):
    """Nodes whose logic levels, read at a few instants, differ from the expected level.

    `levels` maps each node to its levels (True is high); a node that was not read is an error."""
    wrong = []
    for node, level in expected.items():
        if node not in levels:
            raise StateError(f"{node} was not read")
        read = [bool(value) for value in levels[node]]
        if not read:
            raise StateError(f"{node} has no level")
        if any(value != bool(level) for value in read):
            wrong.append(f"{node} is not {level}")
    return wrong


def _in_project(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def write_include(netlist_path, rtl_path, output):
    registers, edges = running_state(_in_project(rtl_path).read_text())
    lines = [
        f"* fd_ctrl in its running state: generated by benches/control.py from {rtl_path} and the gate netlist of fd_ctrl.",
        "* Do not edit. Rebuild with make netlist.",
        f"* CLKEN rose on the logic clock's falling edge {edges} after the enable; the clock gate is closed since.",
    ]
    lines += initial_conditions(_in_project(netlist_path).read_text(), registers, "{vdd}")
    Path(output).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="write the .ic lines of fd_ctrl's running state for a deck")
    parser.add_argument("output", help="SPICE file to write, normally benches/running_state.sp")
    parser.add_argument("--netlist", default="ip/fd_ctrl.sp")
    parser.add_argument("--rtl", default="rtl/fd_ctrl.sv")
    arguments = parser.parse_args()
    try:
        write_include(arguments.netlist, arguments.rtl, arguments.output)
    except (StateError, OSError) as error:
        print(f"control: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
