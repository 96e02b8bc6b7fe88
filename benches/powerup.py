"""First decisions after a power-up with EN tied to VDD: the power start of the wake bench.

VDD rises from 0 V over the ramp, and EN, the threshold and the trim pins rise with it. CLK comes from
a clock buffer on the same supply, while VCORE and VREF are up from the start. The tap sits 5 mV
above its trimmed trip, so no decision is a droop. No initial condition is given, so the flops
come up as the simulator finds them, and the count must run from the release of fd_ctrl's reset
by fd_por."""

from pathlib import Path

import numpy as np

from rig import CHANGE_PHASE, LEAF_CELLS, PERIOD, READ_PHASE, BenchError, Rig, clock_edge, edge_after, environment, figure
import control  # noqa: E402
import measure  # noqa: E402
from detector import FINE, trimmed_trip

CODES = (10,)
INPUT = 5e-3
DECISIONS = 8

# as in the wake bench: steps of up to 200 ps until four cycles before the first decision, and of
# 50 ps at most from there
POWER_STEP = "200p"
FINE_CYCLES = 4

# A release this close to a falling CLK edge may be taken on that edge or on the next one; it
# covers the clock buffer's delay and the flops' recovery time.
RELEASE_WINDOW = 0.4e-9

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


def pin_ties(code, trim=None):
    """The static pins tied through 1 kOhm to the supply that rises, or to VSS."""
    lines = [f"Rthr{bit} thr{bit} {'vdd' if code >> bit & 1 else 'vss'} 1k" for bit in range(4)]
    if trim is not None:
        lines += [f"Rtrim{bit} trim{bit} {'vdd' if trim >> bit & 1 else 'vss'} 1k" for bit in range(5)]
    return "\n".join(lines)


# fd_por and fd_ctrl alone through the same ramp, with CLK held low, to find the release in advance
RELEASE_RUN = """
Vsupply vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})
Vground vss 0 0
Vref vref_drive 0 {{vref}}
Rref vref_drive vref 50
Renable vdd en 1k
xpor vref porb vdd vss fd_por
xctrl vss en porb thr0 thr1 thr2 thr3 diven clken sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cb0 cb1 cb2 cb3 vdd vss fd_ctrl
"""
RELEASE_LIMIT = 5e-6

# Below this supply the nodes of the logic and the comparator clock are not at logic levels, so
# neither the release nor a comparator clock is read there.
AWAKE = 1.0


def decision_edges(release, count):
    """Rising CLK edges at which the first decision may come after fd_ctrl's reset is released at
    `release`: the count as the RTL gives it, from the first falling CLK edge after the release or,
    for a release close to that edge, from the next one."""
    def edge(time):
        return edge_after(time - PERIOD / 2) + 1 + count

    return sorted({edge(release - RELEASE_WINDOW), edge(release + RELEASE_WINDOW)})


def last_release(time, supply, porb, before):
    """The last time before `before` that PORB rose through half of the supply as it then stood,
    counted from the supply's AWAKE level on, and the supply there; None if it never rose."""
    high = (porb / supply.clip(min=1e-3) > 0.5) & (supply >= AWAKE)
    rises = np.nonzero(~high[:-1] & high[1:] & (time[1:] < before))[0]
    if rises.size == 0:
        return None, None
    index = rises[-1] + 1
    return time[index], supply[index]


def predicted_release(code, ramp):
    """Release of fd_ctrl's reset on the ramp, from fd_por and fd_ctrl alone."""
    rig = Rig("release", RELEASE_RUN.format(ramp=ramp) + pin_ties(code) + "\n", save=["vdd", "porb"],
              cells=("fd_por", "fd_ctrl"), max_step="1n")
    rig.run_until(ramp)
    while True:
        time, supply, porb = rig.wave("time"), rig.wave("vdd"), rig.wave("porb")
        if porb[-1] > 0.5 * supply[-1]:
            break
        if rig.now >= ramp + RELEASE_LIMIT:
            raise BenchError(f"PORB has not risen {RELEASE_LIMIT * 1e6:g} us after the end of the ramp")
        rig.run_until(rig.now + 0.25e-6)
    release, _ = last_release(time, supply, porb, time[-1] + 1.0)
    rig.close()
    if release is None:
        raise BenchError("PORB rose before the supply reached its awake level")
    return release


def run(code, ramp):
    trim, trip_input, trip_vcore, ratio = trimmed_trip(code)
    vcore = trip_vcore + INPUT / ratio

    netlist = Path(environment()["netlist"]).read_text()
    registers, count = control.running_state(control.RTL.read_text())
    probes = control.probes(netlist, registers, code)

    # the fine steps start from the release of the same ramp with fd_por and fd_ctrl alone
    expected = decision_edges(predicted_release(code, ramp), count)
    fine_from = expected[0] - FINE_CYCLES
    body = SOURCES.format(ramp=ramp, vcore=vcore) + pin_ties(code, trim) + "\n"
    body += FINE.format(start=f"{clock_edge(fine_from):.12g}")
    save = ["xdut.tap", "xdut.refi", "xdut.clki", "xdut.porb", "dout", "clk", "vdd"] + list(probes)
    rig = Rig("powerup", body, includes=("fd_top.sp",), save=save,
              cells=LEAF_CELLS + ("fd_ctrl", "fd_por", "sky130_fd_sc_hd__clkbuf_4"), max_step=POWER_STEP)
    vdd = rig.vdd
    rig.run_until(clock_edge(expected[-1] + DECISIONS + 2) + CHANGE_PHASE)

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
    awake = measure.crossing(time, supply, AWAKE, 0.0, +1)
    try:
        started = measure.crossing(time, clki, 0.5, awake, +1)
    except measure.MeasureError:
        rig.close()
        print("the comparator clock never started", flush=True)
        figure("wake_errors", DECISIONS + 1)
        figure("trim_code", trim)
        return
    first = int(np.floor((started - clock_edge(0)) / PERIOD))

    # the count runs from the last release of fd_ctrl's reset before the comparator clock started;
    # a comparator clock with no release before it is a start without the count
    release, release_v = last_release(time, supply, rig.wave("xdut.porb"), started)
    allowed = [] if release is None else decision_edges(release, count)
    if first in allowed and first < fine_from + 2:
        raise BenchError(f"the fine steps began at edge {fine_from}, too late for a decision at edge {first}")

    # DROOP from the end of the ramp up to the first comparator clock
    quiet = np.arange(ramp, started, 0.1e-9)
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
    if release is not None:
        figure("start_edges", first - edge_after(release))
        figure("release_v", release_v)
    figure("early", int(early))
    figure("wrong_decisions", wrong)
    figure("first_input_mv", reached * 1e3)
    figure("trim_code", trim)

