"""Tests of the trim's split by cause (benches/convert.py trim_split, review R27): known answers
for the servo's trim IRAMP = I_REF * (768 + code) / 800."""
import pytest

import channel as ch
import convert


def test_the_design_trim_is_768_of_800_aimed_at_the_ideal_span():
    assert (convert.N_F, convert.N_D) == (768, 800)
    assert convert.TRIM_TARGET == pytest.approx(921.6)


def test_an_exact_span_leaves_only_the_rounding():
    # span 928 codes at code 32: c_S = 800 * 928 / 921.6 - 768 = 37.556, rounded to 38
    s = convert.trim_split(928, 928.0, 38)
    assert s["quant_pct"] == pytest.approx(0.0, abs=1e-9)
    assert s["round_pct"] == pytest.approx(100 * (800 * 928 / 921.6 / 806 - 1), abs=1e-6)
    assert s["round_pct"] == pytest.approx(-0.0551, abs=1e-4)
    assert s["predicted_pct"] == pytest.approx(s["round_pct"], abs=1e-9)


@pytest.mark.parametrize("located, quant", [(927.0, -0.10776), (929.0, +0.10776)])
def test_the_codes_span_against_the_located_one_both_ways(located, quant):
    # one code of 928 either way: about 0.108 %, with its sign: a located span shorter than the
    # codes' makes the trim take too much gain away
    s = convert.trim_split(928, located, 38)
    assert s["quant_pct"] == pytest.approx(quant, abs=1e-4)
    # what ideal steps leave is the product of the two parts
    assert s["predicted_pct"] == pytest.approx(
        100 * ((1 + s["quant_pct"] / 100) * (1 + s["round_pct"] / 100) - 1), abs=1e-9)


def test_a_nominal_trim_leaves_nothing():
    # span 921.6 cannot be read from two codes, but 921.6 located with code 32 leaves no error
    s = convert.trim_split(921.6, 921.6, 32)
    assert all(abs(v) < 1e-9 for v in s.values())


def test_one_code_of_trim_is_one_800th():
    # the same exact span with the code one higher than the formula's: about 1/800 of gain less
    a = convert.trim_split(928, 928.0, 38)
    b = convert.trim_split(928, 928.0, 39)
    assert a["predicted_pct"] - b["predicted_pct"] == pytest.approx(100 * 800 * 928 / 921.6 * (1 / 806 - 1 / 807), rel=1e-9)
    assert a["predicted_pct"] - b["predicted_pct"] == pytest.approx(100 / 800, rel=0.02)


@pytest.mark.parametrize("code_span, located", [(0, 921.0), (921, 0.0), (-5, 921.0)])
def test_a_garbled_span_fails(code_span, located):
    with pytest.raises(ch.ChannelError):
        convert.trim_split(code_span, located, 32)
