"""pair_caps.py: the extracted wiring capacitance of each net of a differential pair, side by side,
neighbour by neighbour, with each neighbour of one side set against its mirror image on the other
(a neighbour that is itself one side of a pair is set against the other side).

    python3 scripts/pair_caps.py build/signoff/column/netlists/column.spice

reads the extracted column's capacitor lines (`C<name> <node> <node> <farads>`) and prints, for each
pair (TOPP/TOPN, GP/GN, A1P/A1N, A2P/A2N, PO/PN), a table in fF and the total of each side.  A
missing file, a pair net that the netlist does not name, or a capacitor line it can't read fails."""
import re
import sys
from pathlib import Path

PAIRS = [("topp", "topn"), ("gp", "gn"), ("xpre_a1p", "xpre_a1n"), ("xpre_a2p", "xpre_a2n"),
         ("po", "pn")]
# each net's mirror image (the other side of its pair; the others are their own)
MIRROR = {}
for a, b in PAIRS + [("vip", "vin"), ("ramp_n", "ramp_p"), ("xsmp_s12", "xsmp_s12"),
                     ("xlat_x1", "xlat_x2"), ("xlat_a", "xlat_b"), ("xlat_sa", "xlat_sb")]:
    MIRROR[a], MIRROR[b] = b, a


def read_caps(text):
    """{(net, net): farads} from the netlist's capacitor lines, names lower-cased and the pair sorted."""
    caps = {}
    for line in text.splitlines():
        if not line[:1] in ("C", "c") or line.lower().startswith(("c ", "*")):
            continue
        parts = line.split()
        m = len(parts) >= 4 and re.fullmatch(r"[-+0-9.eE]+", parts[3])
        if not m:
            raise ValueError(f"unread capacitor line: {line!r}")
        a, b = parts[1].lower(), parts[2].lower()
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + float(parts[3])
    return caps


def neighbours(caps, net):
    out = {}
    for (a, b), f in caps.items():
        if net in (a, b):
            other = b if a == net else a
            out[other] = out.get(other, 0.0) + f
    return out


def table(caps, p, n):
    """Rows (neighbour of p, fF, mirror neighbour of n, fF) and the two totals in fF."""
    np_, nn = neighbours(caps, p), neighbours(caps, n)
    if not np_ or not nn:
        raise ValueError(f"the netlist names no capacitor on {p if not np_ else n}")
    rows, seen = [], set()
    for other in sorted(np_, key=lambda k: -np_[k]):
        partner = p if other == n else MIRROR.get(other, other)
        rows.append((other, np_[other] * 1e15, partner, nn.get(partner, 0.0) * 1e15))
        seen.add(partner)
    for other in sorted(nn, key=lambda k: -nn[k]):
        if other not in seen:
            partner = n if other == p else MIRROR.get(other, other)
            rows.append((partner, np_.get(partner, 0.0) * 1e15, other, nn[other] * 1e15))
    return rows, sum(np_.values()) * 1e15, sum(nn.values()) * 1e15


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 2
    caps = read_caps(Path(argv[1]).read_text())
    for p, n in PAIRS:
        rows, tp, tn = table(caps, p, n)
        print(f"\n{p} / {n}: total {tp:.2f} / {tn:.2f} fF")
        print(f"| {p} to | fF | {n} to | fF |")
        print("|---|---|---|---|")
        for a, fa, b, fb in rows:
            if fa >= 0.05 or fb >= 0.05:
                print(f"| {a} | {fa:.2f} | {b} | {fb:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
