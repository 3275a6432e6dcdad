#!/usr/bin/env python3
"""Post script of the ramp benches: DNL and swing match of the ramp generator's transfer.

    ramp_dnl.py               the static bench (benches/ramp.sp): $SIGNOFF_DIR/ramp_dc.txt and
                              ramp_ends.txt
    ramp_dnl.py --tran        the transient at the converter's timing (benches/ramp_tran.sp):
                              $SIGNOFF_DIR/ramp_tran.txt
    ramp_dnl.py --compare A B the two methods code by code: A and B are such files (each read as
                              its own kind: a name holding "tran" is a transient's)

Each file is wrdata with one scale column and a header of names: cd, v(rp), v(rn), v(ramp_p),
v(ramp_n) (more columns are allowed). cd is the code; the rows at integer codes 0..1023, each once
and in order, are the transfer. In the static file any row with a fractional cd (the sweep's
first steps, before code 0, and any step between reads) is left out; the sweep ran with the
buffers unbiased, so its RAMP_P, RAMP_N are not used: the swing is read from ramp_ends.txt, the
same columns at codes 0 and 1023 (two rows, in that order) solved again with the buffers biased,
whose RP and RN must agree with the sweep's within END_TOL (20 uV): else the two solutions are
not the same circuit. In the transient file
the rows before code 0 (cd < 0) are code 0 held and the rows after 1023 are code 1023 held (at
least 10 codes past it): the swing is read at the ends of the holds (the row just before code 0 and
the last row), where the buffers have settled. RP, RN are the array outputs (the buffers,
unity-gain followers, add no step of their own); RAMP_P, RAMP_N the buffer outputs under load.

DNL: for each of the rising ramp P, the falling ramp N and their difference P - N, the step at each
code k (0..1022) is divided by that ramp's own average step ((last - first)/1023, negative for N),
minus 1. dnl_lsb is the worst |DNL| of the three. swing_mismatch_pct = 100 |sP - sN| / mean(sP, sN),
with sP = P(1023) - P(0) and sN = N(0) - N(1023), at RAMP_P, RAMP_N; the same at RP, RN is printed
as array_swing_mismatch_pct.
fs_gain_pct = 100 ((sP + sN) / (2 * 1023 * STEP) - 1) at RAMP_P, RAMP_N: the generator's untrimmed
full-scale gain (trim code 32) against the design's step STEP = VREF * (N_L + r_M) / (N_S * M_REF)
(scripts/gen_ramp.py; r_M = R_M / R_u at tt, 27 C), so that a mismatch run prints each sample's gain before the trim (review R26);
positive when the ramps span more than the design's.
--compare prints dnl_agree_lsb: the largest |DNL_A(k) - DNL_B(k)| over every step k of P, N and
P - N, with the step and the ramp where it is taken, and each file's dnl_lsb.
Exits non-zero with a message if a file is missing, short, garbled, not exactly codes 0..1023 or,
for a transient, without both holds.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from gen_ramp import STEP  # noqa: E402  the design's bottom-plate step at trim code 32 (V)

NCODES = 1024
HOLD_MIN = 10
END_TOL = 20e-6


def fail(msg):
    print("ramp_dnl: error: " + msg, file=sys.stderr)
    sys.exit(1)


def read_table(path):
    """Return (names, rows) of a wrdata file with a header; rows are lists of floats."""
    if not os.path.isfile(path):
        fail("missing data file %s" % path)
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        fail("empty data file %s" % path)
    names, body = lines[0], lines[1:]
    try:
        [float(x) for x in names]
        fail("no header line of vector names in %s" % path)
    except ValueError:
        pass
    rows = []
    for i, parts in enumerate(body):
        if len(parts) != len(names):
            fail("line %d of %s has %d fields, the header has %d" % (i + 2, path, len(parts), len(names)))
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            fail("line %d of %s is not numeric" % (i + 2, path))
        if not all(math.isfinite(v) for v in vals):
            fail("line %d of %s holds a non-finite value" % (i + 2, path))
        rows.append(vals)
    names = [n.lower() for n in names]
    if names[0] != "cd":
        fail("the first column of %s is %s, not the code cd" % (path, names[0]))
    return names, rows


def column(names, rows, name):
    if name not in names:
        fail("no column %s (columns: %s)" % (name, " ".join(names)))
    k = names.index(name)
    return [r[k] for r in rows]


def is_integer(x):
    return abs(x - round(x)) < 1e-6


def integer_rows(rows):
    """The rows at integer codes 0..1023; they must be those codes, each once, in order."""
    keep = [r for r in rows if is_integer(r[0]) and -0.5 < r[0] < NCODES - 0.5]
    if len(keep) != NCODES:
        fail("expected %d integer codes, found %d" % (NCODES, len(keep)))
    for k, r in enumerate(keep):
        if abs(r[0] - k) > 1e-6:
            fail("integer codes are not 0..1023 in order (the %dth is %g)" % (k, r[0]))
    return keep


def hold_ends(rows):
    """The rows that end the two holds of a transient: the last one before code 0 and the last one
    of all, which must lie at least HOLD_MIN codes past 1023."""
    before = [r for r in rows if r[0] < -0.5]
    if not before or rows[-1][0] < NCODES - 1 + HOLD_MIN:
        fail("the run has no hold of code 0 before the sweep or of code 1023 after it")
    return before[-1], rows[-1]


def dnl(v):
    """DNL of each step of v against v's own average step (any sign); returns the list."""
    steps = [v[k + 1] - v[k] for k in range(len(v) - 1)]
    avg = (v[-1] - v[0]) / (len(v) - 1)
    if avg == 0 or not math.isfinite(avg):
        fail("ramp has no average step")
    return [s / avg - 1.0 for s in steps]


def dnl_curves(p, n):
    """DNL lists of P, N and P - N."""
    return {"p": dnl(p), "n": dnl(n), "diff": dnl([a - b for a, b in zip(p, n)])}


def swing_mismatch(p0, p1, n0, n1, what):
    """Swing mismatch in % from the two ends of P (rising) and N (falling)."""
    sp, sn = p1 - p0, n0 - n1
    if sp <= 0 or sn <= 0:
        fail("%s: P must rise and N must fall (swings %g, %g V)" % (what, sp, sn))
    return sp, sn, 100.0 * abs(sp - sn) / ((sp + sn) / 2.0)


def figures(p, n):
    """Worst |DNL| of P, N, P - N; swing mismatch in %; per-ramp figures."""
    d = dnl_curves(p, n)
    wp, wn, wd = (max(abs(x) for x in d[k]) for k in ("p", "n", "diff"))
    sp, sn, mism = swing_mismatch(p[0], p[-1], n[0], n[-1], "RP, RN")
    return {"dnl": max(wp, wn, wd), "dnl_p": wp, "dnl_n": wn, "dnl_diff": wd,
            "swing_p": sp, "swing_n": sn, "mism": mism}


def static_ends(path, rp, rn):
    """The static bench's biased ends (ramp_ends.txt beside ramp_dc.txt): rows at codes 0 and 1023,
    whose RP, RN agree with the sweep's within END_TOL. Returns (first row, last row, names)."""
    names, rows = read_table(os.path.join(os.path.dirname(path), "ramp_ends.txt"))
    if len(rows) != 2 or abs(rows[0][0]) > 1e-6 or abs(rows[1][0] - (NCODES - 1)) > 1e-6:
        fail("ramp_ends.txt must hold codes 0 and 1023, in that order")
    for row, k in zip(rows, (0, NCODES - 1)):
        for name, sweep in (("v(rp)", rp[k]), ("v(rn)", rn[k])):
            got = row[names.index(column_name(names, name))]
            if abs(got - sweep) > END_TOL:
                fail("%s at code %d: %.7g V with the buffers biased, %.7g V in the sweep" % (
                    name, k, got, sweep))
    return rows[0], rows[1], names


def load(path, tran):
    """Read one run: (rp, rn at codes 0..1023, (bp0, bp1, bn0, bn1) buffer-output ends)."""
    names, all_rows = read_table(path)
    rows = integer_rows(all_rows)
    rp, rn = column(names, rows, "v(rp)"), column(names, rows, "v(rn)")
    if tran:
        first, last = hold_ends(all_rows)
    else:
        first, last, names = static_ends(path, rp, rn)
    ip, inn = (names.index(column_name(names, c)) for c in ("v(ramp_p)", "v(ramp_n)"))
    return rp, rn, (first[ip], last[ip], first[inn], last[inn])


def fs_gain_pct(sp, sn):
    """The full-scale gain in % against the design's: the mean of the two swings against 1023 steps."""
    return 100.0 * ((sp + sn) / (2.0 * (NCODES - 1) * STEP) - 1.0)


def column_name(names, name):
    if name not in names:
        fail("no column %s (columns: %s)" % (name, " ".join(names)))
    return name


def report(path, tran):
    rp, rn, (bp0, bp1, bn0, bn1) = load(path, tran)
    arr = figures(rp, rn)
    sp, sn, mism = swing_mismatch(bp0, bp1, bn0, bn1, "RAMP_P, RAMP_N")
    print("dnl_lsb = %.6g" % arr["dnl"])
    print("swing_mismatch_pct = %.6g" % mism)
    print("dnl_p_lsb = %.6g" % arr["dnl_p"])
    print("dnl_n_lsb = %.6g" % arr["dnl_n"])
    print("dnl_diff_lsb = %.6g" % arr["dnl_diff"])
    print("swing_p_mv = %.6g" % (1000 * sp))
    print("swing_n_mv = %.6g" % (1000 * sn))
    print("step_p_uv = %.6g" % (1e6 * sp / 1023))
    print("fs_gain_pct = %.6g" % fs_gain_pct(sp, sn))
    print("array_swing_mismatch_pct = %.6g" % arr["mism"])
    print("array_step_p_uv = %.6g" % (1e6 * arr["swing_p"] / 1023))
    print("ramp_p_code0_mv = %.6g" % (1000 * bp0))
    print("ramp_n_code0_mv = %.6g" % (1000 * bn0))
    # the three worst steps of the worst ramp, to name the codes in notes
    d = dnl_curves(rp, rn)
    worst = max(("p", "n", "diff"), key=lambda k: max(abs(x) for x in d[k]))
    top = sorted(range(NCODES - 1), key=lambda k: -abs(d[worst][k]))[:3]
    print("# worst steps of %s: %s" % (worst, ", ".join("%d->%d %+.4f" % (k, k + 1, d[worst][k])
                                                          for k in top)))


def compare(path_a, path_b):
    """Largest per-step difference of DNL between two runs."""
    runs = []
    for path in (path_a, path_b):
        rp, rn, _ = load(path, "tran" in os.path.basename(path))
        runs.append(dnl_curves(rp, rn))
    best = (-1.0, None, None)
    for ramp in ("p", "n", "diff"):
        for k in range(NCODES - 1):
            delta = abs(runs[0][ramp][k] - runs[1][ramp][k])
            if delta > best[0]:
                best = (delta, ramp, k)
    delta, ramp, k = best
    print("dnl_agree_lsb = %.6g" % delta)
    print("# largest at the step %d->%d of %s: %+.4f against %+.4f" % (
        k, k + 1, ramp, runs[0][ramp][k], runs[1][ramp][k]))
    for tag, r in zip(("a", "b"), runs):
        print("dnl_%s_lsb = %.6g" % (tag, max(max(abs(x) for x in r[c]) for c in ("p", "n", "diff"))))


def main(argv):
    if argv[:1] == ["--compare"]:
        if len(argv) != 3:
            fail("--compare needs two files")
        compare(argv[1], argv[2])
        return
    if argv not in ([], ["--tran"]):
        fail("unknown arguments: %s" % " ".join(argv))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    tran = argv == ["--tran"]
    report(os.path.join(folder, "ramp_tran.txt" if tran else "ramp_dc.txt"), tran)


if __name__ == "__main__":
    main(sys.argv[1:])
