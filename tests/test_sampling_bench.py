"""Tests of benches/sampling.sp's measurement (its control section), run by ngspice on a stand-in
column of ideal switches and linear capacitors (tests/cases/sampling/column_standin.sp) whose answer
is known: the held difference is h = G*vk + C3*vk^3/4, the crossing's ramp differential equals h, and
the compare phase's attenuation is 1/1.2.  No kit device is simulated; a deck takes well under a
second."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "sampling" / "column_standin.sp"
LSB = 976.6e-6
GRID = [(k - 4) * 0.1125 for k in range(9)]


def run_sampling(tmp_path, g=0.98, c3=0.0, standin_edits=(), bench_edits=()):
    """The sampling bench on the stand-in column; returns (figures, log, exit status)."""
    standin = STANDIN.read_text().replace(".param sg = 0.98", f".param sg = {g}")
    standin = standin.replace(".param sc3 = 0", f".param sc3 = {c3}")
    for old, new in standin_edits:
        assert old in standin, f"the stand-in no longer has {old!r}"
        standin = standin.replace(old, new)
    (tmp_path / "column.sp").write_text(standin)
    text = (ROOT / "benches" / "sampling.sp").read_text()
    assert ".include spice/column.sp" in text
    text = text.replace(".include spice/column.sp", f".include {tmp_path / 'column.sp'}")
    for old, new in bench_edits:
        assert old in text, f"the bench no longer has {old!r}"
        text = text.replace(old, new)
    lines = text.split("\n")
    deck = "\n".join([lines[0], ".param vdd=1.8", ".option reltol=1e-4", *lines[1:]])
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "run.sp")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", log)}
    return figures, log, done.returncode


def expected(g, c3):
    """Chord gain, bow (LSB, input-referred) and small-signal gain at 0 V against the chord (%)."""
    h = [g * v + c3 * v ** 3 / 4 for v in GRID]
    chord = (h[8] - h[0]) / 0.9
    dev = [hk - (h[0] + chord * (v + 0.45)) for hk, v in zip(h, GRID)]
    bow = max(abs(d) for d in dev) / chord / LSB
    zero = 100 * ((h[5] - h[3]) / 0.225 / chord - 1)
    return chord, bow, zero


def test_linear_column_reads_its_gain_and_no_bow(tmp_path):
    f, log, rc = run_sampling(tmp_path, g=0.98)
    assert rc == 0, log
    assert f["gain"] == pytest.approx(0.98, abs=1e-4)
    assert f["gain_track"] == pytest.approx(0.98, abs=1e-4)
    assert f["xgain"] == pytest.approx(0.98, abs=1e-4)
    for name in ("bow_lsb", "bow_track_lsb", "xbow_lsb", "cbow_lsb"):
        assert abs(f[name]) < 0.01, name
    assert abs(f["zero_gain_pct"]) < 0.01 and abs(f["xzero_gain_pct"]) < 0.01
    assert abs(f["memory_pct"]) < 0.01
    assert f["a_zero"] == pytest.approx(1 / 1.2, abs=1e-3)
    assert abs(f["a_spread_pct"]) < 0.1


@pytest.mark.parametrize("c3", [0.4, -0.4])
def test_bowed_column_reads_its_bow_in_both_signs(tmp_path, c3):
    f, log, rc = run_sampling(tmp_path, g=0.98, c3=c3)
    assert rc == 0, log
    chord, bow, zero = expected(0.98, c3)
    assert bow > 3  # the case itself: a bow of several LSB, its sign from C3
    assert f["gain"] == pytest.approx(chord, rel=1e-4)
    assert f["bow_lsb"] == pytest.approx(bow, rel=0.01)
    assert f["zero_gain_pct"] == pytest.approx(zero, abs=0.02)
    assert f["xbow_lsb"] == pytest.approx(bow, rel=0.01)
    assert f["xzero_gain_pct"] == pytest.approx(zero, abs=0.02)
    # the crossing follows h exactly here: the compare phase adds no bow of its own
    assert abs(f["cbow_lsb"]) < 0.01


def test_slow_switch_reads_a_tracking_memory(tmp_path):
    """S1/S2 at 20 kohm (about 20 ns with 1 pF) leave the product-timing columns short of the input
    after 125 ns of tracking from 0 V; the long-tracking columns reach it."""
    f, log, rc = run_sampling(tmp_path, standin_edits=[
        (".model swi sw(vt=0.9 vh=0.01 ron=100 roff=1e13)",
         ".model swi sw(vt=0.9 vh=0.01 ron=20k roff=1e13)")])
    assert rc == 0, log
    assert f["gain_track"] == pytest.approx(0.98, abs=1e-4)
    assert f["memory_pct"] < -0.05
    assert f["gain"] < f["gain_track"]


def test_missing_top_plates_print_no_figure(tmp_path):
    f, log, rc = run_sampling(tmp_path, standin_edits=[
        ("s1 vipm topp TS VSS swi", "s1 vipm tp TS VSS swi"),
        ("cp topp RAMP_N 1p", "cp tp RAMP_N 1p"),
        ("s5 topp gp tsdn VSS swli", "s5 tp gp tsdn VSS swli")])
    assert rc != 0
    assert "ERROR" in log
    assert "gain" not in f and "bow_lsb" not in f


def test_no_crossing_prints_no_figure(tmp_path):
    f, log, rc = run_sampling(tmp_path, bench_edits=[
        ("bx 0 x i = 0.4m*v(EN)", "bx 0 x i = 0*v(EN)")])
    assert rc != 0
    assert "did not reach TOPP = TOPN" in log
    assert not f


def test_no_plateau_prints_no_figure(tmp_path):
    """S5/S6 joining the plates as TS falls (their control without its RC delay, and closing at
    0.85 V of TS) leaves no plateau to read the sampled difference on."""
    f, log, rc = run_sampling(tmp_path, standin_edits=[
        ("rdl TS tsd 10k", "rdl TS tsd 1"),
        (".model swli sw(vt=1.5 vh=0.01 ron=100 roff=1e13)",
         ".model swli sw(vt=0.95 vh=0.01 ron=100 roff=1e13)")])
    assert rc != 0
    assert "no plateau" in log
    assert not f
