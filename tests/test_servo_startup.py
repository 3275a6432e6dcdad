"""Tests of the servo bench's start-up reading (benches/servo.sp).

The control lines between '* ---- start-up from the supply ramp ----' and '* ---- trim' are taken
from the bench as they are and run on self-made decks whose "array current" v(rp) + v(rn) has a
known settling: a current into an RC on RP, a fixed 0.5 V on RN (so that the band is 0.5 % of the
sum, not of RP alone), and a resistor on IRAMP. A step of current at 1 us (the supply ramp's end)
into R = 1 kohm, C = tau / R gives v(rp) = 1 V * (1 - exp(-(t - 1 us)/tau)), so the sum leaves the
band of 0.5 % of 1.5 V for the last time at 1 us + tau * ln(1 V / 7.5 mV).
"""
import math

import pytest

from test_column_benches import ROOT, run_ngspice

BENCH = ROOT / "benches" / "servo.sp"
BAND = 0.005 * 1.5          # 0.5 % of the settled sum, 1 V on RP + 0.5 V on RN


def startup_lines():
    text = BENCH.read_text()
    a = text.index("* ---- start-up from the supply ramp ----")
    b = text.index("* ---- trim")
    return text[a:b]


def run(tmp_path, circuit, lines=None):
    """The start-up lines (the bench's, or the given ones) on the circuit; returns (figures, log)."""
    deck = f"""* self-made deck for the servo bench's start-up lines
{circuit}
.control
{startup_lines() if lines is None else lines}
.endc
.end
"""
    return run_ngspice(deck, tmp_path, tmp_path, timeout=300)


def rc_deck(tau, i_tran="pwl(0 0 1u 0 1.001u 1m)", i_dc="1m", rn=True):
    lines = [f"irp 0 rp dc {i_dc} {i_tran}", "rrp rp 0 1k", f"crp rp 0 {tau / 1e3:g}"]
    if rn:
        lines += ["vrn rn0 0 0.5", "rrn rn0 rn 1"]
    lines += ["iir 0 iramp dc 0.6m", "rir iramp 0 1k"]
    return "\n".join(lines)


def test_known_settling_from_below(tmp_path):
    tau = 2e-6
    figures, log = run(tmp_path, rc_deck(tau))
    expected = tau * math.log(1.0 / BAND) * 1e6
    assert figures["startup_us"] == pytest.approx(expected, rel=0.01), log
    # the IRAMP node's readings
    assert figures["iramp_node_end_v"] == pytest.approx(0.6, rel=1e-3)


def test_late_settling_reads_over_the_row(tmp_path):
    """tau = 3 us settles 14.7 us after the ramp: the figure is printed, and it is over 10 us."""
    tau = 3e-6
    figures, log = run(tmp_path, rc_deck(tau))
    expected = tau * math.log(1.0 / BAND) * 1e6
    assert figures["startup_us"] == pytest.approx(expected, rel=0.01), log
    assert figures["startup_us"] > 10


def test_overshoot_counts_its_last_exit(tmp_path):
    """3 mA from 1 to 3 us, then 1 mA: the sum rises through the band on its way up (about 1.4 us)
    and leaves it for the last time on the way down, at 3 us + tau * ln((v3 - 1 V) / 7.5 mV)."""
    tau = 1e-6
    v3 = 3.0 * (1 - math.exp(-2e-6 / tau))
    expected = (3e-6 + tau * math.log((v3 - 1.0) / BAND) - 1e-6) * 1e6
    figures, log = run(tmp_path, rc_deck(tau, i_tran="pwl(0 0 1u 0 1.001u 3m 3u 3m 3.001u 1m)"))
    assert figures["startup_us"] == pytest.approx(expected, rel=0.01), log


def test_still_moving_at_the_window_end_gives_no_figure(tmp_path):
    """tau = 15 us: 3.8 % short of its final value at 50 us, moving 1.5 % over the last 5 us."""
    figures, log = run(tmp_path, rc_deck(15e-6))
    assert "startup_us" not in figures, log
    assert "still moves at 50 us" in log


def test_end_away_from_the_operating_point_gives_no_figure(tmp_path):
    """The transient settles to 1 V on RP, the operating point holds 2 V: another state."""
    figures, log = run(tmp_path, rc_deck(1e-6, i_dc="2m"))
    assert "startup_us" not in figures, log
    assert "not the operating point" in log


def test_missing_node_gives_no_figure(tmp_path):
    """No RN in the deck: the reading can't be made, and no figure is printed."""
    figures, log = run(tmp_path, rc_deck(2e-6, rn=False))
    assert "startup_us" not in figures, log


def test_garbled_lines_give_no_figure(tmp_path):
    """The bench's lines with the array current's name misspelt."""
    lines = startup_lines().replace("let ia = v(rp) + v(rn)", "let ia = v(rpx) + v(rn)")
    figures, log = run(tmp_path, rc_deck(2e-6), lines=lines)
    assert "startup_us" not in figures, log
