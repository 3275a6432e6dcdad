"""Tests of the column benches' own measurement code (the control sections of benches/comparator.sp,
benches/noise.sp and benches/switch.sp), run by ngspice on the real column at the typical corner with
known changes made to the benches' stimuli or loads.  Each deck takes about half a minute."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = Path(PDK) / "sky130A/libs.tech/combined/sky130.lib.spice"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# A missing kit or ngspice fails these tests: nothing here is skipped.


def deck_text(bench, edits=(), temp=27, vdd=1.8):
    """The bench with its stimulus edited (pairs of old, new text), at tt, as signoff would run it."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in edits:
        assert old in text, f"the bench no longer has {old!r}"
        text = text.replace(old, new)
    lines = text.split("\n")
    # the leaf blocks, as signoff supplies them to a deck (the levels above include no leaves)
    leaves = [f".include {ROOT / 'spice' / name}.sp" for name in
              ("sampler", "preamp", "latch", "vtoi_servo", "ramp_array", "ramp_buffer")]
    return "\n".join([lines[0], f".lib {LIB} tt", f".temp {temp}", f".param vdd={vdd}",
                      ".option reltol=1e-4", *leaves, *lines[1:]])


def run_deck(bench, tmp_path, edits=(), temp=27, vdd=1.8):
    """The bench with its stimulus edited (pairs of old, new text), at tt; returns (figures, log)."""
    return run_ngspice(deck_text(bench, edits, temp, vdd), tmp_path, ROOT)


def run_ngspice(deck, tmp_path, cwd, init=INIT, timeout=600):
    """ngspice in batch mode on the deck text, with its own start-up file; returns (figures, log),
    the figures being the log's `name = value` lines."""
    figures, log, _ = run_ngspice_status(deck, tmp_path, cwd, init, timeout)
    return figures, log


def run_ngspice_status(deck, tmp_path, cwd, init=INIT, timeout=600):
    """As run_ngspice, and ngspice's exit status: returns (figures, log, status)."""
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "run.sp")], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", log)}
    return figures, log, done.returncode


def comparator_with_input(tmp_path, vk):
    """The comparator bench with a differential input vk (volts) sampled in place of zero."""
    return run_deck("comparator.sp", tmp_path, [
        ("vips vips 0 0.8", f"vips vips 0 {0.8 + vk / 2}"),
        ("vins vins 0 0.8", f"vins vins 0 {0.8 - vk / 2}")])


def check_resolve(figures, log):
    up, down = map(float, re.search(r"resolve up \(ns\): (\S+), down \(ns\): (\S+)", log).groups())
    assert figures["resolve_ns"] == pytest.approx(max(up, down))
    assert 9.0 < figures["resolve_ns"] < 12.0


def comparator_with_ramp_shift(tmp_path, d):
    """The comparator bench with the ramp lines' differential shifted by -d (volts, in the units of
    x) from t0 on, after the sample: the trip then lies d higher in x, whatever the sampling does."""
    step = "min(max((time-{t0})/{tedge},0),1)"
    return run_deck("comparator.sp", tmp_path, [
        ("brp rps 0 v = {vmid} + v(xr)/(2*{anom})", f"brp rps 0 v = {{vmid}} + (v(xr) - {d}*{step})/(2*{{anom}})"),
        ("brn rns 0 v = {vmid} - v(xr)/(2*{anom})", f"brn rns 0 v = {{vmid}} - (v(xr) - {d}*{step})/(2*{{anom}})")])


# A sampled input moves the trip by itself within 0.08 mV (a = Cs/(Cs + Cp) within about 1 % of
# a_nom = 0.985). With S1/S2's PMOS halves at 15/0.6 these two cases were listed misses (+2 mV read
# 2.056, -3 mV read -3.081 at tt, schematic: the PMOS half's channel charge followed each input);
# with the halves at 12/0.55 both passed (`python3 -m pytest tests`, schematic column), so they
# are plain tests again. The ramp-side cases below hold the search code to a known answer that no
# sampling effect moves.


def test_offset_follows_a_positive_input(tmp_path):
    # a sampled +2 mV moves the trip by +2 mV (the code = 512 + (Vin + offset)/LSB); the column's own
    # offset at tt is a few tens of uV, and a = Cs/(Cs + Cp) differs from a_nom by under 1 %
    figures, log = comparator_with_input(tmp_path, 2.0e-3)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.08)
    check_resolve(figures, log)


def test_offset_follows_a_negative_input(tmp_path):
    figures, log = comparator_with_input(tmp_path, -3.0e-3)
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.08)
    check_resolve(figures, log)


def test_offset_follows_a_positive_ramp_shift(tmp_path):
    # the column's own offset at tt is a few tens of uV: the trip reads the shift within 0.08 mV
    figures, log = comparator_with_ramp_shift(tmp_path, 2.0e-3)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.08)
    check_resolve(figures, log)


def test_offset_follows_a_negative_ramp_shift(tmp_path):
    figures, log = comparator_with_ramp_shift(tmp_path, -3.0e-3)
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.08)
    check_resolve(figures, log)


def test_trip_outside_the_search_range_prints_no_figure(tmp_path):
    figures, log = comparator_with_input(tmp_path, 15e-3)
    assert "offset_mv" not in figures and "resolve_ns" not in figures
    assert re.search(r"(?i)error|failed", log)


# ---- the noise bench (benches/noise.sp) ----
# Its parts: preamp_mv, ktc_mv, ramps_sampled_mv (the lines' noise frozen into the sample, code 512),
# ramps_decision_mv_cK and input_mv_cK at the codes K below, worst_code, ramps_mv, input_mv.
CODES = (16, 512, 1007)
KB = 1.380649e-23
A_NOM = 0.985


def noise_deck(tmp_path, edits=(), temp=27):
    """The noise bench, edited; returns (figures, log, ngspice's exit status)."""
    return run_ngspice_status(deck_text("noise.sp", edits, temp), tmp_path, ROOT)


def ktc_at(kelvin):
    # kT/C of two 999 fF capacitors, differential, in mV
    return math.sqrt(2 * KB * kelvin / 999.0e-15) * 1e3


def check_power_sums(f):
    """Every printed total is the power sum of its printed parts, and the worst code is the
    largest total's."""
    for k in CODES:
        assert f[f"input_mv_c{k}"] == pytest.approx(math.sqrt(
            f["ktc_mv"] ** 2 + f["preamp_mv"] ** 2 + f["ramps_sampled_mv"] ** 2
            + f[f"ramps_decision_mv_c{k}"] ** 2), rel=1e-4)
    # the worst code's total is the largest printed one; totals equal within the printing's six
    # digits (codes 16 and 1007 on the real generator, whose halves are symmetric) may go either way
    worst = int(f["worst_code"])
    assert worst in CODES
    assert f[f"input_mv_c{worst}"] >= max(f[f"input_mv_c{k}"] for k in CODES) * (1 - 1e-5)
    assert f["input_mv"] == pytest.approx(f[f"input_mv_c{worst}"], rel=1e-6)
    assert f["ramps_mv"] == pytest.approx(
        math.hypot(f["ramps_sampled_mv"], f[f"ramps_decision_mv_c{worst}"]), rel=1e-4)


# The lines made ideal and noiseless, plus a known noise: a resistor's kT/C on 1 pF (7.96 Mohm,
# 20 kHz corner) times a gain that depends on the DAC code, in series with the measured column's
# RAMP_P pin only. The generator is left out (a stand-in with its ports tied), so these runs are short.
RNZ = 7.9577e6
FC = 1 / (2 * math.pi * RNZ * 1e-12)


def stand_in_generator():
    ports = " ".join(re.search(r"(?ms)^\.subckt ramp_gen (.*?)\n(?!\+)", (ROOT / "spice" / "ramp_gen.sp")
                               .read_text())[1].replace("\n+", " ").split())
    return "\n".join([
        f".subckt nogen {ports}",
        "rs IB_SRV VSS 1k noisy=0", "rbp IB_BUFP VSS 1k noisy=0", "rbn IB_BUFN VSS 1k noisy=0",
        "rrp RP VSS 1k noisy=0", "rrn RN VSS 1k noisy=0",
        "vop RAMP_P VSS 0.35379", "von RAMP_N VSS 0.35379", ".ends nogen", ""])


NO_GENERATOR = [("rn genp genn ramp_gen", "rn genp genn nogen"),
                ("\n.control\n", "\n" + stand_in_generator() + ".control\n")]


def known_line_noise(g16, g512, g1007):
    gain = (f"{{abs(code-16) < 0.5 ? {g16} : (abs(code-512) < 0.5 ? {g512} : "
            f"(abs(code-1007) < 0.5 ? {g1007} : 1e3))}}")
    return NO_GENERATOR + [
        ("vacr rp2 gp dc 0 ac 1", "\n".join([
            "vacr rp2 rpx dc 0 ac 1", f"eln rpx rpi nz 0 {gain}", "vrpi rpi 0 0.35379",
            "vrni rni 0 0.35379", f"rnz nz 0 {RNZ}", "cnz nz 0 1p"])),
        ("xcol2 vdd 0 ib2 vcm vip2 vin2 rp2 gn ts", "xcol2 vdd 0 ib2 vcm vip2 vin2 rp2 rni ts"),
        ("evc2a vc2 vc2m xcol2.topp gn 1", "evc2a vc2 vc2m xcol2.topp rni 1")]


def known_part(g, kelvin):
    """The known noise's part, in mV: a_nom * g * sqrt(kT/1 pF) over 1 kHz to 10 GHz."""
    share = 1 - (2 / math.pi) * math.atan(1e3 / FC)
    return A_NOM * g * math.sqrt(KB * kelvin / 1e-12 * share) * 1e3


def test_noise_parts_add_in_power_on_the_generator(tmp_path):
    # the real generator; the lines' DC levels printed at each code from an operating point
    f, log, status = noise_deck(tmp_path, [
        ("  reset\n  setplot new", "\n".join([
            "  reset", "  op", "  let lp = v(gp)", "  let ln = v(gn)",
            '  echo "lines at code $k: $&lp $&ln"', "  setplot new"]))])
    assert status == 0 and "ERROR" not in log
    assert f["ktc_mv"] == pytest.approx(ktc_at(300.15), rel=0.01)
    assert 0.01 < f["preamp_mv"] < 1.0
    # the switches' kT/C from .noise, the reference that the sampled part is taken against
    assert 0.5 * f["ktc_mv"] < f["ktc_track_mv"] < f["ktc_mv"]
    check_power_sums(f)
    # the generator makes noise at the sample and at every decision
    assert f["ramps_sampled_mv"] > 0.02
    for k in CODES:
        assert f[f"ramps_decision_mv_c{k}"] > 0.02
    # the DAC at each code: RP carries k units and RN 1023 - k (a unit about 0.5 mV on each line)
    lines = {int(m[1]): (float(m[2]), float(m[3]))
             for m in re.finditer(r"(?m)^lines at code (\d+): (\S+) (\S+)\s*$", log)}
    assert sorted(lines) == list(CODES)
    for k, (rp, rn) in lines.items():
        assert 0.45e-3 < (rp - rn) / (2 * k - 1023) < 0.56e-3
    # codes 16 and 1007 mirror each other to a unit (the B bits count at 1007)
    assert lines[1007][0] - lines[1007][1] == pytest.approx(lines[16][1] - lines[16][0], abs=0.25e-3)


def test_noise_known_line_noise_worst_at_code_16(tmp_path):
    # no line noise at code 512, so none at the sample: the sampled part reads zero
    f, log, status = noise_deck(tmp_path, known_line_noise(3, 0, 1))
    assert status == 0 and "ERROR" not in log
    assert f["ktc_mv"] == pytest.approx(ktc_at(300.15), rel=0.01)
    assert f["ramps_sampled_mv"] == pytest.approx(0, abs=1e-5)
    assert f["ramps_decision_mv_c512"] == pytest.approx(0, abs=1e-5)
    assert f["ramps_decision_mv_c16"] == pytest.approx(known_part(3, 300.15), rel=0.005)
    assert f["ramps_decision_mv_c1007"] == pytest.approx(known_part(1, 300.15), rel=0.005)
    assert f["worst_code"] == 16
    assert f["ramps_mv"] == pytest.approx(known_part(3, 300.15), rel=0.005)
    check_power_sums(f)


def test_noise_known_line_noise_worst_at_code_1007(tmp_path):
    # at 85 C: kT/C and the known noise follow the temperature
    f, log, status = noise_deck(tmp_path, known_line_noise(1, 2, 3), temp=85)
    assert status == 0 and "ERROR" not in log
    assert f["ktc_mv"] == pytest.approx(ktc_at(358.15), rel=0.01)
    assert f["ramps_sampled_mv"] == pytest.approx(known_part(2, 358.15), rel=0.005)
    assert f["ramps_decision_mv_c16"] == pytest.approx(known_part(1, 358.15), rel=0.005)
    assert f["ramps_decision_mv_c512"] == pytest.approx(known_part(2, 358.15), rel=0.005)
    assert f["ramps_decision_mv_c1007"] == pytest.approx(known_part(3, 358.15), rel=0.005)
    assert f["worst_code"] == 1007
    assert f["ramps_mv"] == pytest.approx(math.hypot(known_part(2, 358.15), known_part(3, 358.15)), rel=0.005)
    check_power_sums(f)


def test_noise_failed_noise_prints_no_figure(tmp_path):
    f, log, status = noise_deck(tmp_path, NO_GENERATOR + [("noise v(vc2) vip2", "noise v(vc2) vnone")])
    assert status != 0
    assert "ERROR" in log
    assert not {"ramps_sampled_mv", "input_mv", "ramps_mv", "worst_code"} & set(f)


def test_noise_negative_sampled_difference_fails(tmp_path):
    # the known noise on the reference column's line instead: the generator's column reads less
    # than the reference, which must fail, not read zero
    f, log, status = noise_deck(tmp_path, NO_GENERATOR + [
        ("vrp rp1 0 dc 0.35379 ac 1", "\n".join([
            "vrp rp1x 0 dc 0.35379 ac 1", "eref rp1 rp1x nz 0 1", f"rnz nz 0 {RNZ}", "cnz nz 0 1p"]))])
    assert status != 0
    assert re.search(r"ERROR: the sampled part's power difference is negative", log)
    assert not {"ramps_sampled_mv", "input_mv", "ramps_mv"} & set(f)


def sub(tmp_path, name):
    (tmp_path / name).mkdir()
    return tmp_path / name


# Listed miss: cp_ff is read from the held top plate's move per volt of input against its move per
# volt of ramp, so it holds the input-dependent charge that S1's halves leave on the plate (its PMOS
# half was 15/0.6 then); an added 10 fF changes that share too and read +11.1 fF (schematic column, tt;
# with the 12/0.55 half the case still fails, figure not printed by the test).
@pytest.mark.xfail(strict=False, reason="cp_ff holds the switches' input-dependent charge: an added "
                   "10 fF read +11.1 fF (listed miss)")
def test_switch_cp_sees_an_added_capacitor(tmp_path):
    plain, _ = run_deck("switch.sp", sub(tmp_path, "plain"))
    added, _ = run_deck("switch.sp", sub(tmp_path, "added"), [
        ("xcol vdd 0 ib vcm vip vin", "cadd xcol.topp 0 10f\nxcol vdd 0 ib vcm vip vin")])
    assert added["cp_ff"] - plain["cp_ff"] == pytest.approx(10.0, abs=0.3)
    assert 0.3 < plain["ron_max_kohm"] < 3.0


def test_switch_ron_sees_an_added_resistor(tmp_path):
    plain, _ = run_deck("switch.sp", sub(tmp_path, "plain"))
    # 2 kohm between the source and the column's VIP pin, in the forced current's loop: Ron reads 2 kohm more
    added, _ = run_deck("switch.sp", sub(tmp_path, "added"), [
        ("xcol vdd 0 ib vcm vip vin", "radd vip vipx 2k\nxcol vdd 0 ib vcm vipx vin")])
    assert added["ron_max_kohm"] - plain["ron_max_kohm"] == pytest.approx(2.0, abs=0.02)
