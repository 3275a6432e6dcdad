"""Tests of the trim's split by cause (benches/convert.py trim_split, review R27): known answers
for the servo's trim IRAMP = I_REF * (768 + code) / 800."""
import pytest

import channel as ch
import convert


def test_the_design_trim_is_768_of_800_aimed_one_code_long():
    assert (convert.N_F, convert.N_D) == (768, 800)
    assert convert.TRIM_TARGET == pytest.approx(922.6)


def test_a_span_one_code_long_leaves_only_the_rounding():
    # codes' span 929 at code 32, located 928 (one code shorter, as the trim assumes):
    # c_S = 800 * 929 / 922.6 - 768 = 37.549, rounded to 38
    s = convert.trim_split(929, 928.0, 38)
    assert s["quant_pct"] == pytest.approx(100 * (928 * 922.6 / (929 * 921.6) - 1), abs=1e-9)
    assert abs(s["quant_pct"]) < 0.001
    assert s["round_pct"] == pytest.approx(100 * (800 * 929 / 922.6 / 806 - 1), abs=1e-6)
    assert s["round_pct"] == pytest.approx(-0.0559, abs=1e-4)
    assert s["predicted_pct"] == pytest.approx(100 * (928 * 800 / (806 * 921.6) - 1), abs=1e-9)


@pytest.mark.parametrize("located, quant", [(927.0, -0.1070), (929.0, +0.1085)])
def test_the_codes_span_against_the_located_one_both_ways(located, quant):
    # one code either way of the assumed one-code difference (927 or 929 against 928): about 0.108 %,
    # with its sign: a located span shorter than that makes the trim take too much gain away
    s = convert.trim_split(929, located, 38)
    assert s["quant_pct"] == pytest.approx(quant, abs=1e-4)
    # what ideal steps leave is the product of the two parts
    assert s["predicted_pct"] == pytest.approx(
        100 * ((1 + s["quant_pct"] / 100) * (1 + s["round_pct"] / 100) - 1), abs=1e-9)


def test_a_nominal_trim_leaves_nothing():
    # codes' span 922.6 (the target) located at 921.6 with code 32 leaves no error
    s = convert.trim_split(922.6, 921.6, 32)
    assert all(abs(v) < 1e-9 for v in s.values())


def test_one_code_of_trim_is_one_800th():
    # the same exact span with the code one higher than the formula's: about 1/800 of gain less
    a = convert.trim_split(929, 928.0, 38)
    b = convert.trim_split(929, 928.0, 39)
    assert a["predicted_pct"] - b["predicted_pct"] == pytest.approx(100 * 800 * 928 / 921.6 * (1 / 806 - 1 / 807), rel=1e-9)
    assert a["predicted_pct"] - b["predicted_pct"] == pytest.approx(100 / 800, rel=0.02)


@pytest.mark.parametrize("code_span, located", [(0, 921.0), (921, 0.0), (-5, 921.0)])
def test_a_garbled_span_fails(code_span, located):
    with pytest.raises(ch.ChannelError):
        convert.trim_split(code_span, located, 32)
