"""Bench rig for the command benches: one ngspice process, one transient paused cycle by cycle."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from ngspice import Ngspice  # noqa: E402

PERIOD = 2e-9
CLOCK_DELAY = 0.5e-9
EDGE = 50e-12
EN_RISE = 5e-9
# inputs change at the falling clock edge; a decision is read just before the edge after next
CHANGE_PHASE = 1.0e-9
READ_PHASE = 1.9e-9

LEAF_CELLS = ("fd_divider", "fd_core", "fd_srlatch", "fd_clkbuf")

# KLU takes the same time points as the default sparse solver in 10 to 25% less CPU on the whole
# detector. The rig runs no .noise, which KLU breaks.
SOLVER = ".options klu"


class BenchError(RuntimeError):
    pass


def environment(names=("CORNER", "PROCESS", "VDD", "TEMP", "VCORE", "VREF", "HEADER", "NETLIST", "DIR")):
    """The SIGNOFF_* settings of this run; a missing one stops the bench."""
    settings = {}
    for name in names:
        value = os.environ.get("SIGNOFF_" + name)
        if value in (None, ""):
            raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
        settings[name.lower()] = value
    for name in ("vdd", "temp", "vcore", "vref"):
        if name in settings:
            settings[name] = float(settings[name])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


def check_header(text, settings):
    """The header must simulate the corner that the run claims."""
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temp or not vdd:
        raise BenchError("the header sets no .temp or no vdd")
    if abs(float(temp.group(1)) - settings["temp"]) > 1e-9 or abs(float(vdd.group(1)) - settings["vdd"]) > 1e-9:
        raise BenchError("the header's temperature or supply differs from the corner's")
    process = settings["process"]
    if not re.search(rf"corners/{re.escape(process)}\.spice", text):
        raise BenchError(f"the header does not load the {process} process corner")


def check_netlist(text, cells):
    """Every block the bench needs is present and built of kit devices, in its own body or in
    the subcircuits that it instantiates (a schematic fd_core holds only its three blocks)."""
    bodies = {
        match.group(1).lower(): match.group(2)
        for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I)
    }

    def masters(body):
        lines = re.sub(r"\n\+", " ", body).splitlines()
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1 and words[0][0] in "xX":
                yield words[-1]

    def built_of_kit(name, seen):
        body = bodies.get(name.lower())
        if body is None or name.lower() in seen:
            return False
        if re.search(r"sky130_fd_(pr|sc_hd)__", body):
            return True
        return any(built_of_kit(master, seen | {name.lower()}) for master in masters(body))

    for cell in cells:
        if cell.lower() not in bodies:
            raise BenchError(f"the netlist has no subcircuit {cell}")
        if not built_of_kit(cell, frozenset()):
            raise BenchError(f"{cell} holds no kit device")


def clock_edge(index):
    """Time of the 50% point of rising clock edge number `index` (0 is the first)."""
    return CLOCK_DELAY + EDGE / 2 + index * PERIOD


def edge_after(time):
    """Index of the first rising clock edge after `time`."""
    return int(np.ceil((time - CLOCK_DELAY - EDGE / 2) / PERIOD + 1e-9))


class Rig:
    """Loads a deck built around the run's header and netlist, and steps one transient."""

    def __init__(self, name, body, includes=(), save=(), cells=LEAF_CELLS, step="5p", max_step="50p"):
        self.settings = environment()
        header = Path(self.settings["header"])
        netlist = Path(self.settings["netlist"])
        check_header(header.read_text(), self.settings)
        check_netlist(netlist.read_text(), cells)
        self.folder = Path(self.settings["dir"])
        self.vdd = self.settings["vdd"]
        lines = [f"* {name} at {self.settings['corner']}", f".include {header}", f".include {netlist}"]
        lines += [f".include {ROOT / 'ip' / include}" for include in includes]
        lines += [SOLVER, body, ".end", ""]
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text("\n".join(lines))
        self.log = open(self.folder / f"{name}.ngspice.log", "w")
        self.spice = Ngspice(log=self.log)
        self.spice.load(self.deck)
        self.save = list(save)
        self.spice.command("save time " + " ".join(self.save))
        self.step = step
        self.max_step = max_step
        self.started = False
        self.now = 0.0
        self.settings_made = {}

    def set(self, source, value):
        self.spice.command(f"alter {source} dc={value:.9g}")
        self.settings_made[source] = value

    def run_until(self, time):
        if time <= self.now:
            raise BenchError("the rig cannot run backwards")
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {time:.12g}")
        if self.started:
            self.spice.command("resume")
        else:
            self.spice.command(f"tran {self.step} 100u 0 {self.max_step}")
            self.started = True
        self.now = float(self.spice.vector("time")[-1])
        if self.now < time:
            raise BenchError(f"the transient stopped at {self.now:.4g} s before {time:.4g} s")

    def restart(self):
        """Drops the running transient; the next run starts from a fresh operating point.

        After a transient that was stopped, a new tran without reset made ngspice take 13 GB, so
        the circuit is reset. Reset drops the save list and every alter, so both are given again."""
        self.spice.command("destroy all")
        self.spice.command("reset")
        self.spice.command("save time " + " ".join(self.save))
        for source, value in self.settings_made.items():
            self.spice.command(f"alter {source} dc={value:.9g}")
        self.started = False
        self.now = 0.0

    def wave(self, name):
        return self.spice.vector(name)

    def at(self, name, instants):
        return measure.value_at(self.wave("time"), self.wave(name), instants)

    def levels(self, name, instants):
        return measure.logic_levels(self.wave("time"), self.wave(name), np.atleast_1d(instants), self.vdd)

    def close(self):
        """Frees the circuit and its vectors, so that the next deck loads into an empty ngspice."""
        self.spice.command("destroy all")
        self.spice.command("remcirc")
        self.log.close()


def figure(name, value):
    """Prints one figure for signoff as 'name = number'."""
    if not np.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main(run):
    """Runs a bench body; any failure prints its cause and exits non-zero."""
    try:
        run()
    except (BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
