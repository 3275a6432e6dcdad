"""Tests of benches/tracking.sp's measurement (review R21), on a stand-in column whose tracking is
known: each side an ideal switch on TS (threshold 0.9 V) with 20 kohm in series into a 1 pF top
plate.  With the bench's accumulator model (5 kohm, 0.5 pF) the answer is two linear RC nodes from
the switch's closing at 350.5 ns to the reading at 474 ns.  Each deck takes a second or two."""
import numpy as np
import pytest

from test_column_benches import run_deck, sub

STANDIN = """* stand-in column: ideal switches, 20 kohm, 1 pF plates
.subckt column VDD VSS IB VCM VIP VIN RAMP_P RAMP_N TS CLK RST COMP
s1 VIP a TS VSS swm
r1 a topp 20k
c1 topp VSS 1p
s2 VIN b TS VSS swm
r2 b topn 20k
c2 topn VSS 1p
rc COMP VSS 1meg
.model swm sw vt=0.9 vh=0 ron=1 roff=1e12
.ends column"""
LSB = 976.5625e-6


def known_error_lsb(vd):
    """TOPP - TOPN less VIP - VIN at the source, at 474 ns, when vd is sampled after -vd."""
    r1, c1, r2, c2 = 5e3, 0.5e-12, 20e3 + 1.0, 1e-12
    a = np.array([[-(1 / r1 + 1 / r2) / c1, 1 / (r2 * c1)], [1 / (r2 * c2), -1 / (r2 * c2)]])
    # deviations from the source's new level (vd/2 on the P side): the accumulator node has settled
    # (150 ns after its step), the plate still holds the previous sample
    x0 = np.array([0.0, -vd])
    w, v = np.linalg.eig(a)
    x = (v @ np.diag(np.exp(w * (474e-9 - 350.5e-9))) @ np.linalg.inv(v) @ x0).real
    return 2 * x[1] / LSB


def test_known_answer_both_steps(tmp_path):
    f, log = run_deck("tracking.sp", sub(tmp_path, "a"), [(".include spice/column.sp", STANDIN)])
    rise, fall = known_error_lsb(0.5), known_error_lsb(-0.5)
    assert rise < -1 and fall > 1            # the stand-in is slow enough to leave a few LSB
    assert f["tracking_rise_lsb"] == pytest.approx(rise, rel=0.03), log[-1500:]
    assert f["tracking_fall_lsb"] == pytest.approx(fall, rel=0.03)
    assert f["tracking_error_lsb"] == pytest.approx(max(abs(rise), abs(fall)), rel=0.03)


def test_worst_is_the_larger_magnitude_in_either_order(tmp_path):
    # a 2 mV offset on the P plate's source side makes the two steps' errors unequal: the worst must
    # be the larger of the two whichever step it comes from
    for off, name in ((2e-3, "p"), (-2e-3, "n")):
        f, _ = run_deck("tracking.sp", sub(tmp_path, name), [
            (".include spice/column.sp", STANDIN.replace("s1 VIP a", "voff VIP vo {0}\ns1 vo a".format(off)))])
        r, fl = f["tracking_rise_lsb"], f["tracking_fall_lsb"]
        assert abs(abs(r) - abs(fl)) > 2          # unequal by about 2 x 2 mV
        assert f["tracking_error_lsb"] == pytest.approx(max(abs(r), abs(fl)), rel=1e-6)


def test_ts_that_never_falls_prints_no_figure(tmp_path):
    f, log = run_deck("tracking.sp", sub(tmp_path, "c"), [
        (".include spice/column.sp", STANDIN),
        ("351n {vdd} 475n {vdd} 476n 0)", "351n {vdd})")])
    assert "tracking_error_lsb" not in f
    assert "tracking_rise_lsb" not in f and "tracking_fall_lsb" not in f
    assert "no tracking figure" in log
