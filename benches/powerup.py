"""First decisions after a power-up with EN tied to VDD, at one threshold code.

VDD rises from 0 V over RAMP, and EN, the threshold and the trim pins rise with it. CLK comes from
a clock buffer on the same supply, while VCORE and VREF are up from the start. The tap sits 5 mV
above its trimmed trip, so no decision is a droop. No initial condition is given, so the flops
come up as the simulator finds them."""

from pathlib import Path

import numpy as np

from rig import CHANGE_PHASE, LEAF_CELLS, PERIOD, READ_PHASE, BenchError, Rig, clock_edge, edge_after, environment, figure, main
import control  # noqa: E402
import measure  # noqa: E402
from detector import FINE
from wake import trimmed_trip

CODE = 10
INPUT = 5e-3
DECISIONS = 8
RAMP = 1e-6

# as in the wake bench: long steps while the comparator clock is stopped, then 50 ps at most
# from four cycles before the first decision
POWER_STEP = "200p"
FINE_CYCLES = 4

# A release this close before a falling CLK edge may be taken on that edge or on the next one.
RELEASE_WINDOW = 0.3e-9

SOURCES = """
Vsupply vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})
Vground vss 0 0
Vcore vcore_drive 0 {vcore:.9g}
Rcore vcore_drive vcore 50
Vref vref_drive 0 {{vref}}
Rref vref_drive vref 50
Vclock clock_drive 0 pulse(0 {{vdd}} 0.5n 50p 50p 0.95n 2n)
xclockdrive clock_drive vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Renable vdd en 1k
xdut vcore vref clk en thr0 thr1 thr2 thr3 trim0 trim1 trim2 trim3 trim4 droop vdd vss fd_top
xload droop vss vss vdd vdd dout sky130_fd_sc_hd__buf_1
"""


def pin_ties(code, trim):
    """The static pins tied through 1 kOhm to the supply that rises, or to VSS."""
    lines = [f"Rthr{bit} thr{bit} {'vdd' if code >> bit & 1 else 'vss'} 1k" for bit in range(4)]
    lines += [f"Rtrim{bit} trim{bit} {'vdd' if trim >> bit & 1 else 'vss'} 1k" for bit in range(5)]
    return "\n".join(lines)


def decision_edges(release, count):
    """Rising CLK edges at which the first decision may come after fd_ctrl's reset is released at
    `release`: the count as the RTL gives it, taken from the first falling edge after the release
    or, for a release just before that edge, from the next one."""
    return sorted({edge_after(release) + count, edge_after(release + RELEASE_WINDOW) + count})


def run():
    trim, trip_input, trip_vcore, ratio = trimmed_trip(CODE)
    vcore = trip_vcore + INPUT / ratio

    netlist = Path(environment()["netlist"]).read_text()
    registers, count = control.running_state(control.RTL.read_text())
    probes = control.probes(netlist, registers, CODE)

    # EN follows the supply, so the reset is released as EN crosses half of the final supply
    release = 0.5 * RAMP
    allowed = decision_edges(release, count)
    body = SOURCES.format(ramp=RAMP, vcore=vcore) + pin_ties(CODE, trim) + "\n"
    body += FINE.format(start=f"{clock_edge(allowed[0] - FINE_CYCLES):.12g}")
    save = ["xdut.tap", "xdut.refi", "xdut.clki", "dout", "clk", "vdd", "en"] + list(probes)
    rig = Rig("powerup", body, includes=("fd_top.sp",), save=save,
              cells=LEAF_CELLS + ("fd_ctrl", "sky130_fd_sc_hd__clkbuf_4"), max_step=POWER_STEP)
    vdd = rig.vdd
    rig.run_until(clock_edge(allowed[-1] + DECISIONS) + CHANGE_PHASE)

    time = rig.wave("time")
    supply = rig.wave("vdd")
    if abs(supply[-1] - vdd) > 1e-3:
        raise BenchError(f"the supply ends at {supply[-1]:.4g} V, not {vdd:.4g} V")

    def levels(node, instants):
        """Logic levels against the supply at each instant, which may still be rising; None
        where a node sits between the levels."""
        values = rig.at(node, instants) / np.interp(instants, time, supply)
        if np.any((values > 0.2) & (values < 0.8)):
            return None
        return values > 0.5

    # the first comparator clock, and the clock pin edge that it follows; a detector whose
    # comparator clock never starts has no decision at all
    clki = rig.wave("xdut.clki") / supply.clip(min=1e-3)
    awake = measure.crossing(time, supply, 0.3 * vdd, 0.0, +1)
    try:
        started = measure.crossing(time, clki, 0.5, awake, +1)
    except measure.MeasureError:
        rig.close()
        print("the comparator clock never started", flush=True)
        figure("wake_errors", DECISIONS + 1)
        figure("trim_code", trim)
        return
    first = int(np.floor((started - clock_edge(0)) / PERIOD))

    # DROOP from the end of the ramp up to the first comparator clock
    quiet = np.arange(RAMP, started, 0.1e-9)
    quiet_levels = levels("dout", quiet) if quiet.size else np.zeros(0, dtype=bool)
    early = quiet_levels is None or bool(np.any(quiet_levels))

    edges = clock_edge(np.arange(first, first + DECISIONS))
    decisions = levels("dout", edges + READ_PHASE)
    wrong = DECISIONS if decisions is None else measure.wrong_decisions([False] * DECISIONS, decisions)

    state = []
    for node, level in probes.items():
        read = levels(node, edges)
        if read is None or np.any(read != bool(level)):
            state.append(f"{node} is not {level}")

    errors = int(early) + int(first not in allowed) + wrong + int(bool(state))
    inputs = rig.at("xdut.tap", edges) - rig.at("xdut.refi", edges)
    reached = np.min(inputs - trip_input)

    if first not in allowed:
        print(f"first comparator clock at edge {first}, where the count allows {allowed}", flush=True)
    if state:
        print("fd_ctrl not in its running state at the decisions: " + ", ".join(state[:4]), flush=True)
    rig.close()

    figure("wake_errors", errors)
    figure("start_edges", first - edge_after(release))
    figure("early", int(early))
    figure("wrong_decisions", wrong)
    figure("first_input_mv", reached * 1e3)
    figure("trim_code", trim)


main(run)
