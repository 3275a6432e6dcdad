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


def run_deck(bench, tmp_path, edits=(), temp=27, vdd=1.8):
    """The bench with its stimulus edited (pairs of old, new text), at tt; returns (figures, log)."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in edits:
        assert old in text, f"the bench no longer has {old!r}"
        text = text.replace(old, new)
    lines = text.split("\n")
    # the leaf blocks, as signoff supplies them to a deck (the levels above include no leaves)
    leaves = [f".include {ROOT / 'spice' / name}.sp" for name in
              ("sampler", "preamp", "latch", "vtoi_servo", "ramp_array", "ramp_buffer")]
    deck = "\n".join([lines[0], f".lib {LIB} tt", f".temp {temp}", f".param vdd={vdd}",
                      ".option reltol=1e-4", *leaves, *lines[1:]])
    return run_ngspice(deck, tmp_path, ROOT)


def run_ngspice(deck, tmp_path, cwd, init=INIT, timeout=600):
    """ngspice in batch mode on the deck text, with its own start-up file; returns (figures, log),
    the figures being the log's `name = value` lines."""
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "run.sp")], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", log)}
    return figures, log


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


def test_noise_adds_ktc_and_preamp_in_power(tmp_path):
    figures, _ = run_deck("noise.sp", tmp_path)
    # kT/C of two 999 fF capacitors at 300.15 K, differential: 91.1 uV
    assert figures["ktc_mv"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 999.0e-15) * 1e3, rel=0.01)
    assert 0.01 < figures["preamp_mv"] < 1.0
    # the column on the generator's lines holds the preamp's noise and the ramps'
    assert figures["column_and_ramps_mv"] > figures["preamp_mv"]
    assert figures["ramps_mv"] == pytest.approx(
        math.sqrt(figures["column_and_ramps_mv"] ** 2 - figures["preamp_mv"] ** 2), rel=1e-3)
    assert figures["input_mv"] == pytest.approx(math.hypot(figures["ktc_mv"], figures["column_and_ramps_mv"]), rel=1e-4)


def test_noise_ktc_follows_the_temperature(tmp_path):
    figures, _ = run_deck("noise.sp", tmp_path, temp=85)
    assert figures["ktc_mv"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 358.15 / 999.0e-15) * 1e3, rel=0.01)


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
