"""The detector on the rig: the whole fd_top, or its analog front with the logic levels from sources."""

from pathlib import Path

import numpy as np

from rig import (
    CHANGE_PHASE,
    EN_RISE,
    LEAF_CELLS,
    PERIOD,
    READ_PHASE,
    BenchError,
    Rig,
    clock_edge,
    edge_after,
    environment,
)
import control  # noqa: E402
import measure  # noqa: E402

SOURCES = """
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcore vcore_drive 0 {vcore}
Rcore vcore_drive vcore 50
Vref vref_drive 0 {vref}
Rref vref_drive vref 50
Vclock clock_drive 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Rclock clock_drive clk 100
"""

PINS = "\n".join(
    [f"Vthr{i} thr{i} 0 0" for i in range(4)] + [f"Vtrim{i} trim{i} 0 0" for i in range(5)]
)

# EN of the whole detector: high from the start, or rising at EN_RISE after a long disable
ENABLE = {
    "running": "Venable enable_drive 0 {vdd}",
    "disabled": "Venable enable_drive 0 pwl(0 0 5n 0 5.05n {vdd})",
}

WHOLE = """
Renable enable_drive en 1k
xdut vcore vref clk en thr0 thr1 thr2 thr3 trim0 trim1 trim2 trim3 trim4 droop vdd vss fd_top
xload droop vss vss vdd vdd dout sky130_fd_sc_hd__buf_1
"""

# the logic's outputs for threshold code 0, held by sources, with fd_clkbuf's sampler armed so
# that the comparator clock runs from the first edge
FRONT = (
    "\nVdiven diven 0 {vdd}\nVclken clken 0 {vdd}\nVsel0 sel0 0 {vdd}\n"
    + "\n".join(f"Vsel{i} sel{i} 0 0" for i in range(1, 16))
    + "\n"
    + "\n".join(f"Vcb{i} cb{i} 0 0" for i in range(4))
    + """
xdivider vcore vref diven sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cb0 cb1 cb2 cb3 tap refi vdd vss fd_divider
xclock clk clken clki vdd vss fd_clkbuf
xcore tap refi clki trim0 trim1 trim2 trim3 trim4 qp qn vdd vss fd_core
xlatch qp qn clken droop vdd vss fd_srlatch
xload droop vss vss vdd vdd dout sky130_fd_sc_hd__buf_1
.ic v(xclock.armedb)=0
"""
)


# A trapezoid on a node of its own puts a breakpoint every 50 ps from `start` on, so that ngspice
# takes no step longer than 50 ps from there, whatever the run's largest step. Its width must not
# be 0, which ngspice reads as the stop time.
FINE = """
Vfine fine 0 pulse(0 1 {start} 50p 50p 50p 200p)
Rfine fine 0 1meg
"""


class Detector:
    """The detector on one transient.

    The whole detector starts either running, with fd_ctrl's flops set by .ic to the state that
    the settling count leaves and the tap settled at the operating point, or disabled, in which
    case it wakes up at EN_RISE as in operation."""

    def __init__(self, name, whole, extra_save=(), start="running", max_step="50p", fine_from=None):
        if start not in ENABLE:
            raise BenchError(f"the detector starts running or disabled, not {start}")
        self.whole = whole
        self.start_state = start if whole else "front"
        prefix = "xdut." if whole else ""
        self.tap = prefix + "tap"
        self.refi = prefix + "refi"
        self.clki = prefix + "clki"
        save = [self.tap, self.refi, self.clki, "dout", "vcore", "clk"] + list(extra_save)
        if whole:
            self.netlist = Path(environment()["netlist"]).read_text()
            self.registers, _ = control.running_state(control.RTL.read_text())
            save += list(control.probes(self.netlist, self.registers, 0))
            body = SOURCES + PINS + "\n" + ENABLE[start] + WHOLE
            if start == "running":
                body += "\n".join(control.initial_conditions(self.netlist, self.registers, "{vdd}")) + "\n"
            includes = ("fd_top.sp",)
            cells = LEAF_CELLS + ("fd_ctrl", "fd_por")
        else:
            body = SOURCES + PINS + FRONT
            includes = ()
            cells = LEAF_CELLS
        if fine_from is not None:
            body += FINE.format(start=f"{fine_from:.12g}")
        self.rig = Rig(name, body, includes=includes, save=save, cells=cells, max_step=max_step)
        self.vdd = self.rig.vdd
        self.vref = self.rig.settings["vref"]
        self.vcore = self.rig.settings["vcore"]
        self.edge = 0
        self.ratio = None
        self.code = None
        self.threshold = 0
        self.trials = {}
        self.samples = {}

    # timing

    def _run_cycles(self, cycles):
        self.edge += cycles
        self.rig.run_until(clock_edge(self.edge) + CHANGE_PHASE)

    def restart(self):
        """A fresh transient from the operating point of the pins as they are set now."""
        self.rig.restart()
        self.edge = 0

    def start(self):
        """Runs until the comparator clock is running and the tap has settled, and reads the tap ratio.

        A detector that starts disabled wakes up through the whole settling count first."""
        if self.start_state == "disabled":
            self._run_cycles(first_decision_edge() + 9)
            self.check_clock(self.edge - 3)
        else:
            self._run_cycles(3)
            if self.start_state == "running":
                self.check_running(range(3))
            self.check_clock(0)
        self.measure_ratio()

    def check_clock(self, edge):
        clki = self.rig.at(self.clki, [clock_edge(edge) + 0.3e-9])[0]
        if clki < 0.5 * self.vdd:
            raise BenchError(f"the comparator clock is not running at edge {edge}")

    def check_running(self, edges):
        """fd_ctrl's outputs and every flop hold the running state at these clock edges."""
        if not self.whole:
            raise BenchError("the front has no fd_ctrl to check")
        instants = clock_edge(np.asarray(list(edges)))
        expected = control.probes(self.netlist, self.registers, self.threshold)
        levels, wrong = {}, []
        for node in expected:
            try:
                levels[node] = self.rig.levels(node, instants)
            except measure.MeasureError:
                wrong.append(f"{node} is between the logic levels")
        if not wrong:
            wrong = control.state_errors(expected, levels)
        if wrong:
            raise BenchError("fd_ctrl is not in its running state: " + ", ".join(wrong))

    def measure_ratio(self):
        instant = clock_edge(self.edge - 1)
        tap = self.rig.at(self.tap, [instant])[0]
        vcore = self.rig.at("vcore", [instant])[0]
        self.ratio = tap / vcore

    # pins

    def set_trim(self, code):
        if not 0 <= code < 32:
            raise BenchError(f"trim code {code} out of range")
        for bit in range(5):
            self.rig.set(f"vtrim{bit}", self.vdd if code >> bit & 1 else 0.0)
        self.code = code

    def set_threshold(self, code):
        """Threshold pins of the whole detector, or the decoded logic levels of the front."""
        if not 0 <= code < 16:
            raise BenchError(f"threshold code {code} out of range")
        self.threshold = code
        if self.whole:
            for bit in range(4):
                self.rig.set(f"vthr{bit}", self.vdd if code >> bit & 1 else 0.0)
            return
        for tap in range(16):
            self.rig.set(f"vsel{tap}", self.vdd if tap == code else 0.0)
        for bit in range(4):
            self.rig.set(f"vcb{bit}", self.vdd if code >> bit & 1 else 0.0)

    def set_vcore(self, value):
        self.rig.set("vcore", value)

    def vcore_for(self, tap_input):
        """VCORE that puts the tap `tap_input` above the reference, from the measured ratio."""
        return (self.vref + tap_input) / self.ratio

    # decisions

    def sequence(self, vcores, cycles_per_value=1):
        """Applies VCORE values one per cycle (changing at the falling edge) and returns
        the tap input at each sampling edge and the decision that followed (True is a droop)."""
        first = self.edge + 1
        for value in vcores:
            self.set_vcore(value)
            self._run_cycles(cycles_per_value)
        self._run_cycles(1)
        edges = np.arange(first, first + len(vcores) * cycles_per_value)
        instants = clock_edge(edges)
        tap = self.rig.at(self.tap, instants)
        refi = self.rig.at(self.refi, instants)
        self.samples = {"tap": tap, "refi": refi, "vcore": self.rig.at("vcore", instants)}
        droop = self.rig.levels("dout", instants + READ_PHASE)
        return tap - refi, droop

    def trial(self, tap_input):
        """One decision with the tap set about `tap_input` above the reference."""
        measured, droop = self.sequence([self.vcore_for(tap_input)])
        self.trials[tap_input] = (measured[0], self.samples["vcore"][0])
        return measured[0], droop[0]

    def offset(self, centre=0.0, span=0.03, steps=10):
        """Tap input at which the decision turns, by bisection on the VCORE setting.

        The bracket is kept in settings, and the offset is the mean of the tap inputs
        actually measured at its two ends."""
        return self.turn(centre, span, steps)[0]

    def turn(self, centre=0.0, span=0.03, steps=10):
        """Tap input and VCORE at which the decision turns."""
        self.trials = {}
        low, high = measure.bisect(lambda setting: not self.trial(setting)[1], centre - span, centre + span, steps)
        return tuple(0.5 * (a + b) for a, b in zip(self.trials[low], self.trials[high]))

    def droop_at_zero(self, code):
        self.set_trim(code)
        return bool(self.trial(0.0)[1])

    def trim_search(self, steps=10):
        """Trim code with the least offset magnitude, and that offset."""
        candidates = measure.sar_trim(self.droop_at_zero)
        results = {}

        def offset_of(code):
            self.set_trim(code)
            results[code] = self.offset(steps=steps)
            return results[code]

        code, residual = measure.pick_trim(candidates, offset_of)
        self.set_trim(code)
        return code, residual


def trimmed_delays(name, amplitude, count=10):
    """Clock pin to DROOP on the analog front, trimmed at code 0, with the tap alternating by
    `amplitude` about the trip: the rising and falling delays, the tap inputs reached and the
    trim code."""
    detector = Detector(name, whole=False, extra_save=("droop",))
    detector.set_vcore(1.5)
    detector.start()
    code, trip = detector.trim_search()

    signs = alternating(count, +1)
    first = detector.edge + 1
    tap_input, droop = detector.sequence([detector.vcore_for(trip + sign * amplitude) for sign in signs])
    expected = [sign < 0 for sign in signs]
    if measure.wrong_decisions(expected, droop):
        raise BenchError(f"a decision at {amplitude * 1e3:g} mV was wrong, so no delay can be read")

    time = detector.rig.wave("time")
    clock = detector.rig.wave("clk")
    out = detector.rig.wave("droop")
    half = detector.vdd / 2
    rises, falls = [], []
    # the first decision follows a search trial, so DROOP may not change there
    for index in range(1, len(signs)):
        edge = measure.crossing(time, clock, half, clock_edge(first + index) - 0.2e-9, 1)
        direction = 1 if expected[index] else -1
        change = measure.crossing(time, out, half, edge, direction)
        if change > edge + PERIOD:
            raise BenchError(f"DROOP did not change within the cycle after edge {first + index}")
        (rises if direction > 0 else falls).append(change - edge)
    detector.rig.close()
    reached = np.min(np.array(signs) * (tap_input - trip))
    return rises, falls, reached, code


def trimmed_trip(code):
    """Trim code, and the tap input, VCORE and tap ratio at the trip of `code`, on the front."""
    front = Detector("wake_front", whole=False)
    front.set_threshold(code)
    front.set_vcore(1.50 + 0.03 * code)
    front.start()
    trim, _ = front.trim_search()
    tap_input, vcore = front.turn(span=0.015, steps=9)
    ratio = front.ratio
    front.rig.close()
    return trim, tap_input, vcore, ratio


def first_decision_edge(rtl_text=None):
    """Index of the clock edge of the first decision after EN rises at EN_RISE, from the RTL's count.

    The first falling edge after EN follows rising edge edge_after(EN_RISE) - 1, and CLKEN rises on
    falling edge N of the count. fd_clkbuf samples it on falling edge N + 1, and the comparator
    clock starts at the rising edge after that."""
    _, count = control.running_state(control.RTL.read_text() if rtl_text is None else rtl_text)
    return edge_after(EN_RISE) + count


def alternating(count, first):
    """Signs of an input that alternates every cycle, starting with `first` (+1 or -1)."""
    return [first * (1 if index % 2 == 0 else -1) for index in range(count)]
