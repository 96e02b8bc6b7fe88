#!/usr/bin/env python3
"""Whole detector at tt on a short droop record: prints when DROOP asserted and plots the run."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
PERIOD = 2e-9
FIRST_EDGE = 0.525e-9

# a droop record: time in ns and VCORE in V, after the 1.03 us wake-up
RECORD = [
    (0, 1.80), (1100, 1.80), (1110, 1.62), (1130, 1.62), (1150, 1.80),
    (1170, 1.80), (1175, 1.67), (1195, 1.67), (1205, 1.80), (1240, 1.80),
]

DECK = """* droop record, whole detector at tt
.lib {pdk}/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{blocks}
.temp 27
Vsupply vdd 0 1.8
Vground vss 0 0
Vcore vcore_drive 0 pwl({record})
Rcore vcore_drive vcore 50
Vref vref_drive 0 0.9
Rref vref_drive vref 50
Vclock clock_drive 0 pulse(0 1.8 0.5n 50p 50p 0.95n 2n)
Rclock clock_drive clk 100
Venable enable_drive 0 pwl(0 0 5n 0 5.05n 1.8)
Renable enable_drive en 1k
{pins}
xdut vcore vref clk en thr0 thr1 thr2 thr3 trim0 trim1 trim2 trim3 trim4 droop vdd vss fd_top
xload droop vss vss vdd vdd dout sky130_fd_sc_hd__buf_1
.control
set num_threads=1
save vcore dout xdut.tap xdut.refi
tran 10p {stop}n 0 50p
wrdata {data} v(vcore) v(dout) v(xdut.tap) v(xdut.refi)
.endc
.end
"""


def deck_text(threshold, trim, data):
    blocks = "\n".join(f".include {path}" for path in sorted((ROOT / "ip").glob("fd_*.sp")))
    pins = [f"Vthr{bit} thr{bit} 0 {1.8 if threshold >> bit & 1 else 0}" for bit in range(4)]
    pins += [f"Vtrim{bit} trim{bit} 0 {1.8 if trim >> bit & 1 else 0}" for bit in range(5)]
    record = " ".join(f"{time}n {volts}" for time, volts in RECORD)
    return DECK.format(pdk=PDK, blocks=blocks, record=record, pins="\n".join(pins), stop=RECORD[-1][0], data=data)


def read_data(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 8:
        raise measure.MeasureError(f"{path} does not hold the four saved signals")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]


def assertions(time, droop, vdd):
    """Edges at which DROOP changes, read at the end of each clock cycle."""
    edges = np.arange(int((time[-1] - FIRST_EDGE) / PERIOD) - 1)
    instants = FIRST_EDGE + edges * PERIOD + 1.9e-9
    levels = measure.logic_levels(time, droop, instants, vdd)
    changes = np.nonzero(np.diff(levels.astype(int)))[0] + 1
    return [(FIRST_EDGE + edges[i] * PERIOD, bool(levels[i])) for i in changes]


def plot(time, vcore, droop, tap, refi, threshold, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = time > 1.08e-6
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5))
    top.plot(time[window] * 1e9, vcore[window])
    top.axhline(1.50 + 0.03 * threshold, linestyle="--", color="gray")
    top.set_ylabel("VCORE (V)")
    middle.plot(time[window] * 1e9, (tap[window] - refi[window]) * 1e3)
    middle.axhline(0, color="gray", linewidth=0.5)
    middle.set_ylabel("TAP - REFI (mV)")
    bottom.plot(time[window] * 1e9, droop[window])
    bottom.set_ylabel("DROOP (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Whole detector at tt, schematic, THR = {threshold}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--threshold", type=int, default=5, help="THR code (trip 1.50 V + 30 mV x code)")
    parser.add_argument("--trim", type=int, default=16, help="TRIM code")
    parser.add_argument("--plot", default="build/demo.png")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        data = Path(folder) / "demo.txt"
        deck = Path(folder) / "demo.sp"
        deck.write_text(deck_text(arguments.threshold, arguments.trim, data))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if result.returncode != 0 or not data.exists():
            sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        time, vcore, droop, tap, refi = read_data(data)

    for edge, level in assertions(time, droop, 1.8):
        state = "asserted" if level else "released"
        print(f"DROOP {state} after the clock edge at {edge * 1e9:.1f} ns (VCORE {np.interp(edge, time, vcore):.3f} V)")
    Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
    plot(time, vcore, droop, tap, refi, arguments.threshold, arguments.plot)
    print(f"plot written to {arguments.plot}")


if __name__ == "__main__":
    main()
