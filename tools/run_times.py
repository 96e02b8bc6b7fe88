"""Wall time and CPU of every simulation run while a sign-off runs.

    python3 tools/run_times.py sample LOG.csv PID     samples /proc once a second until PID ends
    python3 tools/run_times.py table LOG.csv          prints a Markdown table, one row a bench

A command bench is a process whose environment holds SIGNOFF_DIR; a deck is an ngspice process
whose command line names the deck, which lies in its run folder. The run folder's name is
.../BENCH/RUN (RUN is the corner, with the sample or sweep point). Each sample writes a line
of run folder, pid, seconds since the sampler started, and the process's user and system CPU in
seconds. CPU is read once a second, so each run may lose up to a second of it at its end."""

import csv
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK") if hasattr(os, "sysconf") else 100


class TimesError(RuntimeError):
    pass


def run_folder(environ, cmdline):
    """Run folder of a process, from its environment or its ngspice command line, or None."""
    folder = environ.get("SIGNOFF_DIR")
    if folder:
        return folder
    if cmdline and Path(cmdline[0]).name == "ngspice":
        decks = [arg for arg in cmdline[1:] if arg.endswith(".sp")]
        if decks:
            return str(Path(decks[-1]).parent)
    return None


def cpu_seconds(stat):
    """User plus system CPU of a process, from the text of /proc/PID/stat."""
    # the command name in parentheses may hold spaces; the fields after it are fixed
    fields = stat[stat.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise TimesError("a /proc stat line is too short")
    return (int(fields[11]) + int(fields[12])) / TICKS


def _read(pid):
    base = Path("/proc") / str(pid)
    environ = dict(
        item.split("=", 1) for item in (base / "environ").read_bytes().decode(errors="replace").split("\0") if "=" in item
    )
    cmdline = (base / "cmdline").read_bytes().decode(errors="replace").split("\0")
    stat = (base / "stat").read_text()
    return environ, [arg for arg in cmdline if arg], stat


def sample(log, watched):
    start = time.monotonic()
    with open(log, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["folder", "pid", "seconds", "cpu"])
        while Path(f"/proc/{watched}").exists():
            now = time.monotonic() - start
            for entry in Path("/proc").iterdir():
                if not entry.name.isdigit():
                    continue
                try:
                    environ, cmdline, stat = _read(entry.name)
                except (OSError, ValueError):
                    continue  # ended between the listing and the read, or not ours to read
                folder = run_folder(environ, cmdline)
                if folder:
                    writer.writerow([folder, entry.name, f"{now:.1f}", f"{cpu_seconds(stat):.2f}"])
            handle.flush()
            time.sleep(1.0)


def runs(rows):
    """Per run folder: wall seconds (first to last sample) and CPU (last sample of each pid, summed)."""
    seen = defaultdict(lambda: {"first": None, "last": None, "cpu": {}})
    for row in rows:
        try:
            folder, pid, seconds, cpu = row["folder"], row["pid"], float(row["seconds"]), float(row["cpu"])
        except (KeyError, TypeError, ValueError) as error:
            raise TimesError(f"unreadable sample line {row}") from error
        run = seen[folder]
        run["first"] = seconds if run["first"] is None else min(run["first"], seconds)
        run["last"] = seconds if run["last"] is None else max(run["last"], seconds)
        run["cpu"][pid] = max(run["cpu"].get(pid, 0.0), cpu)
    if not seen:
        raise TimesError("no run was sampled")
    return {folder: (run["last"] - run["first"], sum(run["cpu"].values())) for folder, run in seen.items()}


def by_bench(per_run):
    """Per bench: run count, longest wall of one run, CPU of all runs and largest CPU of one run."""
    benches = defaultdict(list)
    for folder, times in per_run.items():
        benches[Path(folder).parent.name].append(times)
    return {
        bench: (len(times), max(w for w, _ in times), sum(c for _, c in times), max(c for _, c in times))
        for bench, times in sorted(benches.items())
    }


def table(log):
    with open(log, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["folder", "pid", "seconds", "cpu"]:
            raise TimesError(f"{log} is not a sample log")
        per_bench = by_bench(runs(reader))
    lines = [
        "| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |",
        "|---|---|---|---|---|",
    ]
    for bench, (count, wall, total, most) in per_bench.items():
        lines.append(f"| {bench} | {count} | {wall:.0f} | {most:.0f} | {total:.0f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) == 4 and argv[1] == "sample":
        sample(argv[2], int(argv[3]))
    elif len(argv) == 3 and argv[1] == "table":
        print(table(argv[2]))
    else:
        raise TimesError(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
