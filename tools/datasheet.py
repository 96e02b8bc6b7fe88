#!/usr/bin/env python3
"""Datasheet plots from the spec folder of one sign-off run (make datasheet)."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.comparator import Comparator  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 90


class DataError(ValueError):
    pass


def table(path, columns):
    """Columns of a CSV file as float arrays; a missing file or column stops the plot."""
    if not path.is_file():
        raise DataError(f"no {path}")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise DataError(f"{path} is empty")
    try:
        return [np.array([float(row[column]) for row in rows]) for column in columns]
    except (KeyError, ValueError) as error:
        raise DataError(f"{path}: {error}") from error


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def delay_law(spec, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    inputs = np.logspace(-4.5, -1.5, 60)
    for corner in CORNERS:
        applied, delay = table(spec / "model" / corner / "points.csv", ("input_v", "delay_s"))
        rise = Comparator.from_json(spec / "model" / corner / "comparator_rise.json")
        fall = Comparator.from_json(spec / "model" / corner / "comparator_fall.json")
        colour = COLOURS[corner]
        # a positive input is a decision for QP, after which DROOP falls
        axes.plot(np.abs(applied[applied > 0]) * 1e3, delay[applied > 0] * 1e12, "v", color=colour)
        axes.plot(np.abs(applied[applied < 0]) * 1e3, delay[applied < 0] * 1e12, "^", color=colour)
        axes.plot(inputs * 1e3, rise.delay(inputs) * 1e12, "-", color=colour, label=f"{corner}, model rising")
        axes.plot(inputs * 1e3, fall.delay(inputs) * 1e12, ":", color=colour)
    axes.set_xscale("log")
    axes.set_xlabel("input at the core, from its trip (mV)")
    axes.set_ylabel("CLK to DROOP (ps)")
    axes.set_ylim(300, 1100)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, title="markers: transistors, DROOP rising and falling", title_fontsize=7)
    save(figure, out / "delay_law.png", note)


def corner_lines(spec, out, note, plot):
    """One line for each corner from a CSV file that a bench wrote in each corner's run folder."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        x, y = table(spec / plot["bench"] / corner / plot["file"], plot["columns"])
        axes.plot(x, plot["y"](x, y), plot["style"], color=COLOURS[corner], label=corner, markersize=3)
    for level in plot.get("limits", ()):
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel(plot["xlabel"])
    axes.set_ylabel(plot["ylabel"])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / plot["png"], note)


def trim_law(spec, out, note):
    corner_lines(spec, out, note, {
        "bench": "trimlaw", "file": "law.csv", "columns": ("code", "offset_v"), "png": "trim_law.png",
        "y": lambda code, offset: offset * 1e3, "style": ".-",
        "xlabel": "TRIM code", "ylabel": "offset cancelled at the tap (mV)",
    })


def trip_points(spec, out, note):
    corner_lines(spec, out, note, {
        "bench": "threshold", "file": "trips.csv", "columns": ("code", "trip_v"), "png": "trip_points.png",
        "y": lambda code, trip: (trip - (1.50 + 0.03 * code)) * 1e3, "style": "o-", "limits": (15, -15),
        "xlabel": "THR code (trip 1.50 V + 30 mV x code)", "ylabel": "trip point error at VCORE (mV)",
    })


def wake(spec, out, note):
    folder = spec / "wake" / "tt_wake_code_15_wake_ramp_us_0"
    time, tap, refi, clki, dout = table(folder / "wake.csv", ("time_s", "tap_v", "refi_v", "clki_v", "dout_v"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    upper.plot(time * 1e9, (tap - refi) * 1e3, color="tab:blue")
    upper.set_ylabel("TAP - REFI (mV)")
    upper.set_ylim(-45, 5)
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e9, clki, color="0.6", linewidth=0.5, label="CLKI")
    lower.plot(time * 1e9, dout, color="tab:red", label="DROOP, buffered")
    lower.set_xlabel("time (ns), EN rises at 5 ns")
    lower.set_ylabel("V")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7, loc="center left")
    save(figure, out / "wake.png", note)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--run", required=True, help="the run named under each plot")
    options = parser.parse_args(argv)
    note = f"extracted fd_core, other blocks schematic; run {options.run}"
    try:
        for plot in (delay_law, trim_law, trip_points, wake):
            plot(options.spec, options.out, note)
    except (DataError, OSError, json.JSONDecodeError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
