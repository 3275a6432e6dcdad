#!/usr/bin/env python3
"""Prints each bench's time at each corner and sample of a sign-off run (reviews R12, R13).

    python3 scripts/bench_times.py build/signoff/skydualramp

A run folder build/.../spec/BENCH/POINT holds cells.spice, written when the run starts, and
run.log (a deck) or command.log (a command), whose last write is the run's end. The run's wall
time is the difference of the two. Its CPU time is the same (one ngspice, one core), except where
a command bench runs several ngspice side by side: its command.log then has a line
`# NAME: ngspice took N s` for each, and the CPU time is their sum where that is larger. The
total is the sum of the CPU times over all runs.
"""
import re
import sys
from pathlib import Path

TOOK = re.compile(r"^# \S+: ngspice took (\d+) s\s*$", re.M)


def run_times(spec):
    """[(bench, point, wall seconds, CPU seconds)] for every run folder under spec/, sorted by
    bench and point."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"no run folder {spec}")
    found = []
    for folder in sorted(spec.glob("*/*")):
        if not folder.is_dir():
            continue
        start = folder / "cells.spice"
        ends = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
        if not start.is_file() or not ends:
            raise ValueError(f"{folder} has no cells.spice or no log: the run did not start or end")
        seconds = max(end.stat().st_mtime for end in ends) - start.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{folder}: its log is older than its start")
        command = folder / "command.log"
        took = sum(map(int, TOOK.findall(command.read_text(errors="replace")))) if command.is_file() else 0
        found.append((folder.parent.name, folder.name, seconds, max(seconds, took)))
    if not found:
        raise ValueError(f"no runs under {spec}")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        times = run_times(Path(argv[1]) / "spec")
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    benches = {}
    for bench, point, wall, cpu in times:
        print(f"bench {bench:12s} {point:28s} {wall:8.0f} s wall {cpu:8.0f} s CPU")
        benches[bench] = benches.get(bench, 0.0) + cpu
    for bench, cpu in benches.items():
        print(f"bench {bench:12s} all runs {cpu / 60:8.1f} CPU-min")
    print(f"all benches: {sum(benches.values()) / 60:.1f} CPU-minutes in {len(times)} runs; "
          f"longest run {max(wall for _, _, wall, _ in times) / 60:.1f} min wall")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
