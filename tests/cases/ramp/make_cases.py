#!/usr/bin/env python3
"""Write the self-made inputs of tests/test_ramp_dnl.py: each case a folder holding what
benches/ramp.sp writes (ramp_dc.txt, static) or what benches/ramp_tran.sp writes (ramp_tran.txt).

Run from the project root: python3 tests/cases/ramp/make_cases.py
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
ST = 495.7e-6          # a step in volts


def write(case, p, n, codes=None, extra="", between=True, tran=False, ends=True, bp=None,
          bn=None, end_shift=0.0):
    """p, n: RP and RN at codes 0..; bp, bn: RAMP_P, RAMP_N at codes 0 and 1023 (static) or at the
    ends of the holds (tran) (default p, n there). A static file (ramp_dc.txt) has rows at
    fractional codes between the integer ones (between=True), which must not be used, with their
    RAMP_P, RAMP_N off as well, and its RAMP_P, RAMP_N are those of unbiased buffers (0.5 V): the
    buffered ends are in ramp_ends.txt (codes 0 and 1023; end_shift moves its RP at code 1023;
    ends=False leaves the file out); a transient file (ramp_tran.txt) has holds of code 0 and
    code 1023 around the codes (ends=False leaves them out)."""
    d = os.path.join(HERE, case)
    os.makedirs(d, exist_ok=True)
    codes = list(range(len(p))) if codes is None else codes
    bp = bp or (p[0], p[-1])
    bn = bn or (n[0], n[-1])
    last = len(p) - 1

    def row(c, a, b, ba, bb):
        return " %.6e %.9e %.9e %.9e %.9e\n" % (c, a, b, ba, bb)

    def buffered(i, a, b):
        if i == 0:
            return bp[0], bn[0]
        if i == last:
            return bp[1], bn[1]
        return a, b

    with open(os.path.join(d, "ramp_tran.txt" if tran else "ramp_dc.txt"), "w") as f:
        f.write(" cd v(rp) v(rn) v(ramp_p) v(ramp_n)\n")
        if tran and ends:
            for c in range(-2, 0):
                f.write(row(c, p[0], n[0], bp[0], bn[0]))
        for i, (c, a, b) in enumerate(zip(codes, p, n)):
            if not tran and between and i > 0:
                for q in (0.5,):
                    f.write(row(c - 1 + q, a + 0.01, b - 0.01, a + 0.02, b - 0.02))
            if tran:
                f.write(row(c, a, b, a, b))
            else:
                f.write(row(c, a, b, 0.5, 0.5))
        if tran and ends:
            for c in range(len(p), len(p) + 12):
                f.write(row(c, p[-1], n[-1], bp[1], bn[1]))
        f.write(extra)
    if not tran and ends:
        with open(os.path.join(d, "ramp_ends.txt"), "w") as f:
            f.write(" cd v(rp) v(rn) v(ramp_p) v(ramp_n)\n")
            f.write(row(0, p[0], n[0], *buffered(0, p[0], n[0])))
            f.write(row(1023, p[-1] + end_shift, n[-1], *buffered(last, p[-1], n[-1])))


def ramp(step, start, k_big=None, big=1.0):
    """start + k steps; the step into code k_big is big steps long."""
    v, x = [], start
    for k in range(1024):
        if k > 0:
            x += step * (big if k == k_big else 1.0)
        v.append(x)
    return v


ideal_p = ramp(ST, 0.1)
ideal_n = ramp(-ST, 0.1 + 1023 * ST)
S = 1023 * ST
for kind, tran in (("", False), ("tran_", True)):
    # the sweep's rows between codes (static) must be left out
    write(kind + "ideal", ideal_p, ideal_n, tran=tran)
    # one step of 1.5 LSB into code 500 of the rising ramp (DNL +0.5 there)
    write(kind + "p_step_1p5", ramp(ST, 0.1, 500, 1.5), ideal_n, tran=tran)
    # buffer outputs with swings of 1.01 S and 0.99 S: 2 % mismatch, P larger, then N larger
    write(kind + "swing_p_large", ideal_p, ideal_n, bp=(0.1, 0.1 + 1.01 * S),
          bn=(0.1 + 0.99 * S, 0.1), tran=tran)
    write(kind + "swing_n_large", ideal_p, ideal_n, bp=(0.1, 0.1 + 0.99 * S),
          bn=(0.1 + 1.01 * S, 0.1), tran=tran)
# one step of 1.5 LSB into code 700 of the falling ramp (a step of -1.5 LSB: DNL +0.5 there)
write("n_step_1p5", ideal_p, ramp(-ST, 0.1 + 1023 * ST, 700, 1.5))
# the reading of either kind is the same code: the garbled inputs are static files
# short: 1000 codes
write("short", ideal_p[:1000], ideal_n[:1000])
# garbled: a non-numeric field in the middle
write("garbled", ideal_p[:600], ideal_n[:600], extra=" 6.000000e+02 nan-ish x\n")
# codes out of order: 1024 rows, but code 10 missing and 1024 present
write("bad_codes", ideal_p, ideal_n, codes=[k if k < 10 else k + 1 for k in range(1024)])
# a code read twice: code 300 appears again in place of code 301
write("twice", ideal_p, ideal_n, codes=[k if k != 301 else 300 for k in range(1024)])
# a transient with no holds of code 0 and code 1023 around the codes: the buffered ends are missing
write("tran_no_ends", ideal_p, ideal_n, tran=True, ends=False)
# a static run without its biased ends, and one whose biased RP at code 1023 is 30 uV off the sweep's
write("no_ends", ideal_p, ideal_n, ends=False)
write("ends_apart", ideal_p, ideal_n, end_shift=30e-6)
# compare: code 400 of P read 0.2 LSB high (DNL +0.2 into it, -0.2 out of it), once in a static run
# and once in a transient, each to be compared with the other kind's ideal run
p400 = list(ideal_p)
p400[400] += 0.2 * ST
write("cmp_static_p400", p400, ideal_n)
write("cmp_tran_p400", p400, ideal_n, tran=True)
# missing: no files at all (a marker keeps the folder in git)
os.makedirs(os.path.join(HERE, "missing"), exist_ok=True)
with open(os.path.join(HERE, "missing", "README"), "w") as f:
    f.write("No ramp_dc.txt or ramp_tran.txt here on purpose: ramp_dnl.py must fail.\n")
