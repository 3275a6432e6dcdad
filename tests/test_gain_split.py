"""Tests of benches/gain_split.sp (the generator's gain split by source, review R26), run by ngspice
at tt with known changes made to the deck's sources. Each run takes about ten seconds."""
import pytest

from test_column_benches import run_deck

NAMES = ("gain_pct", "opamp_pct", "mp_pct", "mir_pct", "arr_pct", "rl_pct")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    figures, log = run_deck("gain_split.sp", tmp_path_factory.mktemp("plain"))
    assert all(name in figures for name in NAMES), log[-2000:]
    return figures


def test_nominal_split_is_small_and_adds_up(plain):
    assert all(abs(plain[name]) < 0.5 for name in NAMES)
    parts = sum(plain[name] for name in NAMES[1:])
    assert plain["gain_pct"] == pytest.approx(parts, abs=0.01)


def test_a_one_percent_higher_vref_reads_on_the_op_amp_and_the_gain(plain, tmp_path):
    # the deck divides V(S) by the design's 0.5 V: a 0.505 V reference is +1 % there and in the gain
    figures, log = run_deck("gain_split.sp", tmp_path, [("vref vref 0 0.5", "vref vref 0 0.505")])
    assert figures["opamp_pct"] - plain["opamp_pct"] == pytest.approx(1.0, abs=0.01), log[-1000:]
    assert figures["gain_pct"] - plain["gain_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["mir_pct"] == pytest.approx(plain["mir_pct"], abs=0.005)


def test_trim_code_33_reads_one_800th_on_the_mirror(plain, tmp_path):
    figures, log = run_deck("gain_split.sp", tmp_path, [("vtr0 trim0 0 0", "vtr0 trim0 0 {vdd}")])
    assert figures["mir_pct"] - plain["mir_pct"] == pytest.approx(100 / 800, abs=0.01), log[-1000:]
    assert figures["opamp_pct"] == pytest.approx(plain["opamp_pct"], abs=0.005)
