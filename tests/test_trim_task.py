"""Tests of the trim search task (tb/channel_seq.sv) with a behavioural comparator (review R3).

tests/logic/trim_tb.sv drives the real logic (adc_ctrl, code_latch and the bench's task) and sets
each conversion's crossing from a chosen ramp-step error; Verilator builds it once.
"""
import re
import subprocess
from pathlib import Path

import pytest

import channel as ch
import convert

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/logic/trim_tb.sv", ROOT / "tb/channel_seq.sv", ROOT / "rtl/adc_ctrl.sv",
           ROOT / "rtl/code_latch.sv"]
TRIM = re.compile(r"^TRIM lo=(\d+) hi=(\d+) span=(-?\d+) code=(-?\d+) miss=([01]) why=\s*(\S+)", re.M)
# the trim run's own sequence, as benches/convert.py writes it: +-32-code windows about 51 and 973,
# each ended a tail after its hit
TRIM_CONVERSIONS = convert.trim_conversions()
SEQUENCE = ch.sequence_hex(TRIM_CONVERSIONS, None)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("trim_tb")
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--top-module", "trim_tb", "-Mdir", str(out / "obj"), "-o", "trim_tb",
                           *map(str, SOURCES)], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return out / "obj" / "trim_tb"


def trim(bench, folder, gain_ppm, sequence=SEQUENCE):
    if sequence is not None:
        (folder / "sequence.hex").write_text(sequence)
    done = subprocess.run([str(bench), f"+gain_ppm={gain_ppm}"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    match = TRIM.search(done.stdout)
    if not match:
        return None
    lo, hi, span, code, miss = map(int, match.groups()[:5])
    return {"lo": lo, "hi": hi, "span": span, "code": code, "miss": bool(miss), "why": match[6]}


def test_no_gain_error_keeps_the_nominal_code(bench, tmp_path):
    found = trim(bench, tmp_path, 0)
    assert (found["lo"], found["hi"], found["span"]) == (52, 973, 921)
    # (921 - 921.6) / 1.152 = -0.52: one code down
    assert found["code"] == 31 and not found["miss"]


@pytest.mark.parametrize("gain_ppm, code", [(30000, 56), (-30000, 7)])
def test_three_percent_each_way(bench, tmp_path, gain_ppm, code):
    # ramps stepping 3 % too small need 3 % more current: +24 codes of 0.125 %; and the reverse
    found = trim(bench, tmp_path, gain_ppm)
    assert found["code"] == code and not found["miss"]


@pytest.mark.parametrize("gain_ppm, code", [(50000, 71), (-50000, -8)])
def test_five_percent_each_way_is_a_listed_miss_never_clamped(bench, tmp_path, gain_ppm, code):
    found = trim(bench, tmp_path, gain_ppm)
    assert found["miss"] and found["why"] == "out-of-range"
    assert found["code"] == code             # the formula's code is reported as it is


def test_a_window_edge_reading_is_a_miss(bench, tmp_path):
    # 8 % off: the -0.45 V crossing lies before the window's first counted code (19)
    found = trim(bench, tmp_path, 80000)
    assert found["miss"] and found["why"] == "window-edge"
    assert found["lo"] == 19 == TRIM_CONVERSIONS[0].preset + 3


def test_a_missing_sequence_gives_no_trim(bench, tmp_path):
    assert trim(bench, tmp_path, 0, sequence=None) is None


def test_each_window_ends_its_tail_after_the_hit(bench, tmp_path):
    # no gain error: -0.45 V hits at 52 and +0.45 V at 973; each window then runs `tail` more codes
    (tmp_path / "sequence.hex").write_text(SEQUENCE)
    done = subprocess.run([str(bench), "+gain_ppm=0"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    runs = [tuple(map(int, m)) for m in re.findall(r"^SEQ conv=(\d+) preset=(\d+) window=\d+ run=(\d+) code=(\d+)",
                                                    done.stdout, re.M)]
    assert [(k, code) for k, _, _, code in runs] == [(0, 52), (1, 973)]
    for conv, (_, preset, run, code) in zip(TRIM_CONVERSIONS, runs):
        assert conv.tail == convert.TAIL == 4
        assert run == code - preset + 1 + conv.tail < conv.window
