"""Tests of scripts/pair_caps.py (the extracted capacitances of a pair's two nets, side by side)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pair_caps  # noqa: E402

NET = """* a small extracted netlist
Cw0 gp VSS 3e-15
Cw1 gn VSS 1e-15
Cw2 gn VDD 2e-15
Cw3 gp gn 0.5e-15
Cw4 xpre_a1p gp 0.25e-15
Cw5 GP VSS 1e-15
"""


def test_sides_totals_and_mirror_rows():
    caps = pair_caps.read_caps(NET)
    rows, tp, tn = pair_caps.table(caps, "gp", "gn")
    assert tp == pytest.approx(4.75)          # 3 + 1 (two lines to VSS add) + 0.5 + 0.25
    assert tn == pytest.approx(3.5)           # 1 + 2 + 0.5
    by = {(a, b): (fa, fb) for a, fa, b, fb in rows}
    assert by[("vss", "vss")] == pytest.approx((4.0, 1.0))
    assert by[("vdd", "vdd")] == pytest.approx((0.0, 2.0))
    assert by[("gn", "gp")] == pytest.approx((0.5, 0.5))
    assert by[("xpre_a1p", "xpre_a1n")] == pytest.approx((0.25, 0.0))


def test_the_other_order_swaps_the_sides():
    caps = pair_caps.read_caps(NET)
    _, tp, tn = pair_caps.table(caps, "gn", "gp")
    assert (tp, tn) == pytest.approx((3.5, 4.75))


def test_a_net_that_the_netlist_does_not_name_fails():
    with pytest.raises(ValueError):
        pair_caps.table(pair_caps.read_caps(NET), "topp", "topn")


def test_a_garbled_capacitor_line_fails():
    with pytest.raises(ValueError):
        pair_caps.read_caps(NET + "Cw6 gp VSS lots\n")
