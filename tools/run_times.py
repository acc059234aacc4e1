#!/usr/bin/env python3
# ============================================================================
# run_times.py           ngspice analysis time of each bench run
# ============================================================================
"""Sums the 'Total analysis time' that each deck's rusage prints, by bench,
and over every run as CPU minutes.

A command bench writes command.log instead of run.log. Its run is timed by
the wall clock, from the modification time of command.log.cmd, written at
its start, to that of command.log."""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)


def logs(folder, name):
    """(bench, log) of every run under spec/BENCH/ whose log is called name."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} is missing")
    for log in sorted(spec.glob(f"*/**/{name}")):
        yield log.relative_to(spec).parts[0], log


def collect(folder):
    """{bench: [seconds or None for each run]} from spec/BENCH/**/run.log."""
    times = {}
    for bench, log in logs(folder, "run.log"):
        found = PATTERN.findall(log.read_text(errors="replace"))
        times.setdefault(bench, []).append(sum(map(float, found)) if found else None)
    return times


def collect_commands(folder):
    """{bench: [wall seconds or None for each run]} from spec/BENCH/**/command.log."""
    times = {}
    for bench, log in logs(folder, "command.log"):
        started = log.with_name("command.log.cmd")
        seconds = log.stat().st_mtime - started.stat().st_mtime if started.is_file() else None
        times.setdefault(bench, []).append(seconds if seconds is not None and seconds >= 0 else None)
    return times


def table(times):
    lines = [f"{'bench':12s} {'runs':>5s} {'total_s':>9s} {'longest_s':>10s} {'untimed':>8s}"]
    for bench, runs in times.items():
        timed = [t for t in runs if t is not None]
        total = sum(timed)
        longest = max(timed, default=0.0)
        lines.append(f"{bench:12s} {len(runs):5d} {total:9.1f} {longest:10.1f} {len(runs) - len(timed):8d}")
    return lines


def total_minutes(times):
    """Analysis time of every timed run, in minutes."""
    return sum(t for runs in times.values() for t in runs if t is not None) / 60


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: run_times.py SIGNOFF_OUTPUT_FOLDER...", file=sys.stderr)
        return 2
    minutes = 0.0
    for folder in argv:
        try:
            times = collect(folder)
            commands = collect_commands(folder)
        except FileNotFoundError as error:
            print(f"run_times: {error}", file=sys.stderr)
            return 1
        print(folder)
        print("\n".join(table(times)))
        if commands:
            print("command benches, wall time of each run (seconds)")
            print("\n".join(table(commands)))
        minutes += total_minutes(times)
    # ngspice's analysis time is each run's wall clock, so it counts CPU
    # minutes only while no run waits for a core.
    print(f"ngspice analysis time of the deck runs: {minutes:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
