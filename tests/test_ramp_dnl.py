"""Tests of benches/ramp_dnl.py (the ramp benches' post script) on self-made inputs
(tests/cases/ramp/make_cases.py writes them)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ramp")
SCRIPT = os.path.join(ROOT, "benches", "ramp_dnl.py")


def run(case, *args):
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, SCRIPT, *args], env=env, capture_output=True, text=True)


def parse(r):
    assert r.returncode == 0, r.stderr
    out = {}
    for line in r.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


def figures(case, *args):
    return parse(run(case, *args))


def compare(a, b):
    return subprocess.run([sys.executable, SCRIPT, "--compare", a, b], capture_output=True, text=True)


def case_file(case):
    kind = "ramp_tran.txt" if case.startswith("tran_") or "_tran_" in case else "ramp_dc.txt"
    return os.path.join(CASES, case, kind)


@pytest.mark.parametrize("case,args", [("ideal", ()), ("tran_ideal", ("--tran",))])
def test_ideal_ramp_has_zero_dnl_and_mismatch(case, args):
    # the static case also holds rows between the codes (off by 10 mV), which must be left out
    f = figures(case, *args)
    assert abs(f["dnl_lsb"]) < 1e-6
    assert abs(f["swing_mismatch_pct"]) < 1e-6
    assert f["step_p_uv"] == pytest.approx(495.7, abs=0.01)


@pytest.mark.parametrize("case,args", [("p_step_1p5", ()), ("tran_p_step_1p5", ("--tran",))])
def test_rising_step_of_1p5_lsb(case, args):
    f = figures(case, *args)
    assert f["dnl_p_lsb"] == pytest.approx(0.5, abs=0.01)
    assert f["dnl_n_lsb"] < 1e-6
    # P - N steps 2 LSB on average; the odd step is 2.5: DNL 0.25
    assert f["dnl_diff_lsb"] == pytest.approx(0.25, abs=0.01)
    assert f["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


def test_falling_step_of_1p5_lsb():
    f = figures("n_step_1p5")
    assert f["dnl_n_lsb"] == pytest.approx(0.5, abs=0.01)
    assert f["dnl_p_lsb"] < 1e-6
    assert f["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("case,args", [
    ("swing_p_large", ()), ("swing_n_large", ()),
    ("tran_swing_p_large", ("--tran",)), ("tran_swing_n_large", ("--tran",))])
def test_swing_mismatch_of_2_percent_both_orders(case, args):
    # the static file's buffered ends are its codes 0 and 1023, the transient's the ends of its holds
    f = figures(case, *args)
    assert f["swing_mismatch_pct"] == pytest.approx(2.0, abs=1e-3)
    assert f["dnl_lsb"] < 1e-6


def test_static_reads_the_buffered_ends_at_codes_0_and_1023():
    # from ramp_ends.txt: the sweep's own RAMP_P, RAMP_N (unbiased buffers) are all 0.5 V
    f = figures("swing_p_large")
    assert f["swing_p_mv"] == pytest.approx(1.01 * 1023 * 0.4957, abs=1e-3)
    assert f["swing_n_mv"] == pytest.approx(0.99 * 1023 * 0.4957, abs=1e-3)


@pytest.mark.parametrize("case,args", [
    ("missing", ()), ("missing", ("--tran",)), ("short", ()), ("garbled", ()), ("bad_codes", ()),
    ("twice", ()), ("tran_no_ends", ("--tran",)), ("ideal", ("--tran",)), ("ideal", ("--bogus",)),
    ("no_ends", ()), ("ends_apart", ())])
def test_bad_input_fails(case, args):
    r = run(case, *args)
    assert r.returncode != 0
    assert "dnl_lsb" not in r.stdout
    assert "error" in r.stderr


def test_compare_finds_a_code_read_0p2_lsb_high_in_either_run():
    # code 400 of P read 0.2 LSB high: the steps into and out of it differ by 0.2 LSB
    for a, b in (("cmp_static_p400", "tran_ideal"), ("ideal", "cmp_tran_p400")):
        f = parse(compare(case_file(a), case_file(b)))
        assert f["dnl_agree_lsb"] == pytest.approx(0.2, abs=1e-3)
    f = parse(compare(case_file("cmp_static_p400"), case_file("tran_ideal")))
    assert f["dnl_a_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert f["dnl_b_lsb"] < 1e-6


def test_compare_of_equal_runs_is_zero():
    f = parse(compare(case_file("ideal"), case_file("tran_ideal")))
    assert f["dnl_agree_lsb"] < 1e-9


def test_compare_names_the_step():
    r = compare(case_file("ideal"), case_file("cmp_tran_p400"))
    assert "399->400 of p" in r.stdout


@pytest.mark.parametrize("b", ["missing/ramp_dc.txt", "garbled/ramp_dc.txt", "tran_no_ends/ramp_tran.txt"])
def test_compare_fails_on_a_bad_run(b):
    r = compare(case_file("ideal"), os.path.join(CASES, b))
    assert r.returncode != 0
    assert "dnl_agree_lsb" not in r.stdout


@pytest.mark.parametrize("case,args", [("ideal", ()), ("tran_ideal", ("--tran",))])
def test_full_scale_gain_against_the_design_step(case, args):
    # the cases step 495.7 uV a code on each ramp; the design's step is STEP (scripts/gen_ramp.py)
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    from gen_ramp import STEP
    f = figures(case, *args)
    assert f["fs_gain_pct"] == pytest.approx(100 * (495.7e-6 / STEP - 1), abs=2e-3)
    assert -4.0 < f["fs_gain_pct"] < -3.0          # 495.7 against 513.0 uV: 3.4 % short


@pytest.mark.parametrize("case", ["swing_p_large", "swing_n_large"])
def test_full_scale_gain_is_the_mean_of_both_swings(case):
    # one swing 2 % above the other: the gain is their mean, the same whichever ramp is the larger
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    from gen_ramp import STEP
    f = figures(case)
    mean = (f["swing_p_mv"] + f["swing_n_mv"]) / 2e3
    assert f["fs_gain_pct"] == pytest.approx(100 * (mean / (1023 * STEP) - 1), abs=1e-3)
    assert abs(f["swing_p_mv"] - f["swing_n_mv"]) / (mean * 1e3) > 0.019
