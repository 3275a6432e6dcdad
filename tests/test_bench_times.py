"""Tests of scripts/bench_times.py (review R12: each bench's time in CI's log)."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402


def make_run(spec, bench, point, start, end, log="run.log", text="done"):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("*")
    (folder / log).write_text(text)
    os.utime(folder / "cells.spice", (start, start))
    os.utime(folder / log, (end, end))


def test_known_times_in_both_orders(tmp_path):
    make_run(tmp_path, "ramp", "tt", 1000.0, 1090.0)
    make_run(tmp_path, "convert", "ss", 1000.0, 3400.0, "command.log")
    times = bench_times.run_times(tmp_path)
    assert times == [("convert", "ss", pytest.approx(2400.0), pytest.approx(2400.0)),
                     ("ramp", "tt", pytest.approx(90.0), pytest.approx(90.0))]


def test_side_by_side_runs_count_their_cpu_time(tmp_path):
    # two ngspice runs of 500 s and 300 s side by side after a 200 s one: 700 s of wall, 1000 s of CPU
    log = "# trim: ngspice took 200 s\n# convert0: ngspice took 500 s\n# convert1: ngspice took 300 s\ncode = 1\n"
    make_run(tmp_path, "convert", "tt", 1000.0, 1700.0, "command.log", log)
    make_run(tmp_path, "gain", "tt", 1000.0, 1400.0, "command.log", "# gain: ngspice took 100 s\n")
    assert bench_times.run_times(tmp_path) == [("convert", "tt", pytest.approx(700.0), pytest.approx(1000.0)),
                                               ("gain", "tt", pytest.approx(400.0), pytest.approx(400.0))]


def test_missing_or_broken_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        bench_times.run_times(tmp_path / "none")
    with pytest.raises(ValueError):
        bench_times.run_times(tmp_path)          # no runs at all
    (tmp_path / "ramp" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.run_times(tmp_path)          # a run with no log
    assert bench_times.main(["bench_times.py", str(tmp_path / "nowhere")]) == 1
