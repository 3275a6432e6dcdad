# column.py: the drawn column of skydualramp (sampler, two 1 pF MIM capacitors, three-stage preamp,
# latch with its hold buffer, clock inverter), written with klayout.db on sky130A's GDS layers.
# Run: $PYTHON_EXE layout/column.py OUT.gds   (make layout)
#
# Floor plan, bottom to top, 10 um wide:
#   N2  latch NMOS and the clock inverter's NMOS          (p-tap guard ring)
#   P2  latch PMOS, then the preamp's PMOS loads 3, 2, 1  (n-tap guard ring in its n-well)
#   N1  preamp NMOS (stage 2, 3, tails, stage-1 pair), the sampler driver's NMOS (p-tap ring)
#   P1  the sampler driver's PMOS, the switches' PMOS halves (n-tap ring)
#   N3  the switches' NMOS halves                        (p-tap ring)
#   the two MIM capacitors side by side, mirror images about the column's centre line.
# The driver sits below the switches so that no gate line runs beside a held top plate.
# Each transistor row has its fingers across the column (poly vertical); source and drain columns
# run on li1 to horizontal met1 bars above or below the diffusion; gates are poly bars contacted at
# the row's ends.  Every net that leaves a row runs on a vertical met2 track of its own (17 tracks,
# 0.42 um pitch, symmetric about the centre line, and in the driver region one more, track -1, left
# of track 0); a via1 joins a bar to its net's track.  Global
# inputs (VDD, VSS, IB, VCM, TS, CLK, RST) are met3 straps across the whole width, as in an array;
# VIP and VIN leave at the top between the capacitors, COMP at the bottom.
# Matching: the two capacitors and their top-plate wiring are mirror images; every differential
# pair of rows (switches, preamp stages, latch) is drawn mirror-symmetric, the stage-1 pair in a
# two-by-two common-centroid (ABBA over four rows) with a dummy finger at each row end.
import sys
import klayout.db as db

GRID = 0.005
P = 10.0                       # column pitch (um)
XC_L, XC_R = 1.1, P - 1.1      # gate-contact centres at the row ends
XD0, XD1 = 1.6, P - 1.6        # diffusion limits
SD = 0.30                      # source/drain column width (licon 0.17 + 0.065 to each gate)
BAR_H, BAR_P = 0.26, 0.40      # met1 bar height and pitch
PAD = 0.165                    # half size of a gate-contact pad
TRK_W = 0.28                   # met2 track width


def tx(k):
    """x of met2 track k (0..16, symmetric about the centre line; -1 in the driver region only)."""
    return 5.0 + 0.42 * (k - 8)


LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m1lbl": (68, 5), "m2lbl": (69, 5), "m3lbl": (70, 5), "m4lbl": (71, 5),
}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Column:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("column")
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.vias = {}          # net -> list of y where a bar meets its track
        self.track = {}         # net -> track index (by region: dict of (y0, y1) -> k)
        self.rows = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.idx[layer]).insert(db.DBox(x0, y0, x1, y1))

    def sq(self, layer, x, y, s):
        self.box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.idx[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # --- contacts -----------------------------------------------------------------------------
    def gate_contact(self, x, y):
        """poly pad, licon, npc, li pad, mcon, met1 pad at (x, y)."""
        self.sq("poly", x, y, 2 * PAD)
        self.sq("licon", x, y, 0.17)
        self.sq("npc", x, y, 0.37)
        self.sq("li", x, y, 2 * PAD)
        self.sq("mcon", x, y, 0.17)
        self.sq("m1", x, y, 2 * PAD)

    def via1(self, x, y):
        self.sq("via", x, y, 0.15)

    # --- one transistor row ---------------------------------------------------------------------
    def row(self, y0, kind, l, segs, gates, up=(), lvt=False, track=None, name=""):
        """Draw one row from y0 upward; return the y of its top.
        kind 'n' or 'p'; l gate length; segs: list of (wf, items) where items alternate net names of
        source/drain columns and finger gate keys ('LL', 'LR', 'UR', 'UL': lower bar contacted left
        or right, upper bar contacted right or left); gates: key -> net; up: source/drain nets whose
        li1 strips run up to a bar above the diffusion (the others run down).  None as a column's net
        leaves it uncontacted (a node inside a series stack)."""
        track = track or {}
        # widths and x placement: segments centred as a group in [XD0, XD1], 0.4 um apart
        widths = []
        for wf, items in segs:
            ncol = sum(1 for i, it in enumerate(items) if i % 2 == 0)
            nf = len(items) // 2
            widths.append(ncol * SD + nf * l)
        total = sum(widths) + 0.4 * (len(segs) - 1)
        assert total <= XD1 - XD0 + 1e-9, f"row {name} too wide: {total:.2f}"
        x = snap(5.0 - total / 2)
        wmax = max(wf for wf, _ in segs)
        lo = [k for k in ("LL", "LR") if k in gates]
        hi = [k for k in ("UR", "UL") if k in gates]
        # nets of the bars below (bottom to top) and above (bottom to top)
        cols = []      # (xcentre, net, seg wf)
        fingers = []   # (x0, key, wf)
        seg_x = []
        for (wf, items), w in zip(segs, widths):
            seg_x.append((x, x + w, wf))
            cx = x
            for i, it in enumerate(items):
                if i % 2 == 0:
                    cols.append((cx + SD / 2, it, wf))
                    cx += SD
                else:
                    fingers.append((cx, it, wf))
                    cx += l
            x += w + 0.4
        sd_nets = []
        for _, net, _ in cols:
            if net is not None and net not in sd_nets:
                sd_nets.append(net)
        below = list(dict.fromkeys(gates[k] for k in lo))     # a gate contacted at both ends
        above_g = list(dict.fromkeys(gates[k] for k in hi))   # has one bar
        down_sd = [n for n in sd_nets if n not in up and n not in below and n not in above_g]
        up_sd = [n for n in sd_nets if n in up and n not in above_g]
        below_nets = below + down_sd                 # bottom to top
        above_nets = up_sd + above_g                 # bottom to top
        # vertical positions
        yb = {}
        y = y0
        for n in below_nets:
            yb[("lo", n)] = y
            y += BAR_P
        ypl = y + 0.05 if lo else None               # lower poly bar bottom
        yd0 = (ypl + 0.33 + 0.35) if lo else y + 0.35
        yd1 = yd0 + wmax
        ypu = yd1 + 0.35 if hi else None
        y = (ypu + 0.33 + 0.19) if hi else yd1 + 0.35
        for n in above_nets:
            yb[("hi", n)] = y
            y += BAR_P
        ytop = y - BAR_P + BAR_H if above_nets else y

        # diffusion, implants, lvt
        dl, il = ("diff", "nsdm") if kind == "n" else ("diff", "psdm")
        for sx0, sx1, wf in seg_x:
            self.box("diff", sx0, yd0, sx1, yd0 + wf)
        rx0, rx1 = seg_x[0][0], seg_x[-1][1]
        self.box(il, rx0 - 0.125, yd0 - 0.125, rx1 + 0.125, yd1 + 0.125)
        if lvt:
            self.box("lvtn", rx0 - 0.18, yd0 - 0.36, rx1 + 0.18, yd1 + 0.36)

        # fingers and poly bars
        lo_span = {k: [] for k in ("LL", "LR")}
        hi_span = {k: [] for k in ("UR", "UL")}
        for fx, key, wf in fingers:
            if key in lo_span:
                self.box("poly", fx, ypl + 0.1, fx + l, yd0 + wf + 0.13)
                lo_span[key].append(fx)
            else:
                self.box("poly", fx, yd0 - 0.13, fx + l, ypu + 0.23)
                hi_span[key].append(fx)
        bars = []   # (y, net, xs) met1 bars to draw
        for key, xs in list(lo_span.items()) + list(hi_span.items()):
            if not xs:
                continue
            yc = ypl + 0.165 if key in lo_span else ypu + 0.165
            xc = XC_L if key in ("LL", "UL") else XC_R
            if xc < 5:
                self.box("poly", xc - PAD, yc - 0.165, max(xs) + l, yc + 0.165)
            else:
                self.box("poly", min(xs), yc - 0.165, xc + PAD, yc + 0.165)
            self.gate_contact(xc, yc)
            net = gates[key]
            side = "lo" if key in lo_span else "hi"
            ybar = yb[(side, net)]
            # riser from the contact to the gate's bar
            self.box("m1", xc - PAD, min(yc, ybar + BAR_H / 2), xc + PAD, max(yc, ybar + BAR_H / 2))
            bars.append((side, net, [xc]))

        # source/drain columns: licons, li strips to their bars, mcons
        for cx, net, wf in cols:
            if net is None:
                continue
            n = max(1, int((wf - 0.12 + 0.17 + 1e-9) // 0.34))
            span = n * 0.17 + (n - 1) * 0.17
            ly0 = yd0 + (wf - span) / 2
            for i in range(n):
                self.box("licon", cx - 0.085, ly0 + i * 0.34, cx + 0.085, ly0 + i * 0.34 + 0.17)
            lic_lo, lic_hi = ly0, ly0 + span
            side = "hi" if (net in up or net in above_g) and net not in below else "lo"
            ybar = yb[(side, net)]
            yc = ybar + BAR_H / 2
            if side == "lo":
                self.box("li", cx - 0.085, yc - 0.105, cx + 0.085, lic_hi + 0.08)
            else:
                self.box("li", cx - 0.085, lic_lo - 0.08, cx + 0.085, yc + 0.105)
            self.sq("mcon", cx, yc, 0.17)
            bars.append((side, net, [cx]))

        # met1 bars: each spans its strips, its riser and its track
        spans = {}
        for side, net, xs in bars:
            spans.setdefault((side, net), []).extend(xs)
        for (side, net), xs in spans.items():
            ybar = yb[(side, net)]
            k = track.get(net)
            ext = list(xs)
            if k is not None:
                ext.append(tx(k))
                self.via1(tx(k), ybar + BAR_H / 2)
                self.vias.setdefault(net, []).append((k, ybar + BAR_H / 2))
            self.box("m1", min(ext) - 0.165, ybar, max(ext) + 0.165, ybar + BAR_H)
        self.rows.append((name, y0, ytop))
        return ytop

    # --- guard ring --------------------------------------------------------------------------
    def ring(self, y0, y1, kind, net, ks):
        """A tap ring from y0 to y1 (outer edges), 0.41 um wide, with li1 all round and met1 on its
        bottom and top sides, joined to the supply's tracks ks."""
        t = 0.41
        imp = "psdm" if kind == "n" else "nsdm"       # p-tap around NMOS, n-tap around PMOS
        xa, xb = 0.35, P - 0.35
        for (a, b, c, d) in ((xa, y0, xb, y0 + t), (xa, y1 - t, xb, y1),
                             (xa, y0, xa + t, y1), (xb - t, y0, xb, y1)):
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box(imp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        # licons: along the bottom and top sides, and up the two sides
        nx = int((xb - xa - 0.24) // 0.5)
        for yy in (y0 + t / 2, y1 - t / 2):
            for i in range(nx + 1):
                xx = xa + 0.205 + i * 0.5
                if xx > xb - 0.2:
                    break
                self.sq("licon", xx, yy, 0.17)
                self.sq("mcon", xx, yy, 0.17)
            self.box("m1", xa, yy - 0.165, xb, yy + 0.165)
            for k in ks:
                self.via1(tx(k), yy)
                self.vias.setdefault(net, []).append((k, yy))
        ny = int((y1 - y0 - 1.2) // 0.5)
        for i in range(ny):
            yy = y0 + 0.8 + i * 0.5
            self.sq("licon", xa + t / 2, yy, 0.17)
            self.sq("licon", xb - t / 2, yy, 0.17)
        if kind == "p":
            self.box("nwell", 0.0, y0 - 0.3, P, y1 + 0.3)

    # --- tracks ----------------------------------------------------------------------------------
    def tracks(self, ends=None):
        """Draw each net's met2 track from its lowest to its highest via (or to the ends given) and
        check that no two nets share a track where their spans come within 0.14 um."""
        ends = ends or {}
        points = {}             # track -> [(y, net)]: the vias and the ends asked for
        for net, vs in self.vias.items():
            for k, y in vs:
                points.setdefault(k, []).append((y, net))
        for (net, k), (a, b) in ends.items():
            points.setdefault(k, []).extend([(a, net), (b, net)])
        # a net's track runs from one of its points to the next unless another net's point lies
        # between them (a supply may hold a track in some regions and leave it to another in others)
        segs = {}
        for k, pts in points.items():
            pts.sort()
            runs = []           # [net, first y, last y]
            for y, net in pts:
                if runs and runs[-1][0] == net:
                    runs[-1][2] = y
                else:
                    runs.append([net, y, y])
            for net, y0, y1 in runs:
                a, b = y0 - 0.2, y1 + 0.2
                segs.setdefault(k, []).append((a, b, net))
                self.box("m2", tx(k) - TRK_W / 2, a, tx(k) + TRK_W / 2, b)
        bad = []
        for k, ss in segs.items():
            ss.sort()
            for (a0, b0, n0), (a1, b1, n1) in zip(ss, ss[1:]):
                if a1 < b0 + 0.14:
                    bad.append(f"track {k}: {n0} ({a0:.2f}..{b0:.2f}) meets {n1} ({a1:.2f}..{b1:.2f})")
        return bad


# --- the column ----------------------------------------------------------------------------------
# Track of each net (x = 5 + 0.42 (k - 8) um).  A track is shared only by nets whose rows lie apart
# (checked when drawn).  VSS and VDD run the whole height on the outer tracks 0 and 16.  Matching:
# each net of a differential pair has the mirror track of its partner; the storage nodes (TOPP and
# TOPN, GP and GN) have only supplies, a VSS shield (tracks 2 and 14, from the stage-1 pair to the
# switches) or the driven inputs beside them, so that no switching line couples to one side alone.
TRACK = {
    "VSS": 0, "VDD": 16,
    # latch (N2, P2)
    "PO": 1, "PN": 15, "SA": 2, "SB": 14, "A": 3, "B": 13, "X1": 4, "X2": 12, "QB": 5, "Q": 11,
    "COMP": 6, "CK": 7, "S": 8, "CLK": 9, "RST": 10,
    # preamp (P2 loads, N1)
    "A2N": 3, "A2P": 13, "A1N": 4, "A1P": 12, "IB": 6, "T3": 7, "T1": 8, "T2": 9,
    "GP": 1, "GN": 15,
    # sampler driver (N1 top, P1 bottom); S12X, the NAND's output, is one net more than the 17
    # tracks hold there: track -1, outside VSS's track 0, from the NAND's NMOS row to its PMOS row
    "D1": 3, "N1": 4, "TS": 8, "N2": 12, "D2": 13, "S12X": -1,
    # sampler switches (P1 top, N3) and their gate lines
    "TOPP": 3, "VIP": 4, "S12": 5, "S34": 6, "S56": 7, "VCM": 8,
    "S56B": 9, "S34B": 10, "S12B": 11, "VIN": 12, "TOPN": 13,
}
SHIELD = (2, 14)                # VSS tracks beside GP and GN, from the pair up to the switches

# MIM capacitors: cap_mim_m3_1 w = 3.45, l = 138.61 (C = 2 fF/um2 (w + 0.15)(l + 0.15) = 999 fF).
# Side by side with 1.62 um between them and 0.74 um to the cell edge, so that each capacitor sees
# the same neighbours in a row of abutted columns (capm to unrelated met3 >= 1.34 um).
CAP_W, CAP_L = 3.45, 138.61
CAP_X = (0.74, P - 0.74 - CAP_W)          # capacitor P (TOPP over RAMP_N), capacitor N (TOPN over RAMP_P)


def n2_rows(c, y):
    """Latch NMOS and the clock inverter's NMOS."""
    t = TRACK
    y = c.row(y, "n", 0.15, [(2, ["CK", "LL", "VSS"]), (1, ["VSS", "LR", "COMP", "UR", "VSS"])],
              {"LL": "CLK", "LR": "QB", "UR": "RST"}, up=["CK", "COMP"], track=t,
              name="xikn xo2 xo4") + 0.3
    y = c.row(y, "n", 0.15, [(0.5, ["VSS", "LL", "Q", "UR", "VSS", "LR", "Q"])],
              {"LL": "SB", "UR": "QB", "LR": "RST"}, up=["Q"], track=t, name="xh8 xh9 xh10") + 0.3
    y = c.row(y, "n", 0.15, [(0.5, ["VSS", "LL", "QB", "UR", "VSS"])],
              {"LL": "SA", "UR": "Q"}, up=["QB"], track=t, name="xh3 xh4") + 0.3
    y = c.row(y, "n", 0.15, [(0.5, ["SA", "LL", "VSS", "UR", "SB"])],
              {"LL": "A", "UR": "B"}, up=["SA", "SB"], track=t, name="xi1n xi2n") + 0.3
    y = c.row(y, "n", 0.15, [(2, ["A", "LL", "X1"]), (2, ["X2", "UR", "B"])],
              {"LL": "B", "UR": "A"}, up=["A"], track=t, name="xm3 xm4") + 0.3
    # input pair of the latch, ABBA in one row
    y = c.row(y, "n", 0.3, [(2, ["X1", "LL", "S", "UR", "X2", "UR", "S", "LL", "X1"])],
              {"LL": "PO", "UR": "PN"}, up=["X1", "X2"], track=t, name="xm1 xm2") + 0.3
    y = c.row(y, "n", 0.15, [(2, ["S", "LL", "VSS", "LL", "S"])],
              {"LL": "CK"}, up=["S"], track=t, name="xm0")
    return y


def load_row(c, y, l, wf, dn, dp, name):
    """One row of a preamp stage's PMOS loads: two diode fingers a side and one cross-coupled
    finger a side, mirror-symmetric (cross/diode = 0.5)."""
    return c.row(y, "p", l, [(wf, [dn, "LL", "VDD", "LL", dn, "UR", "VDD", "LL", dp, "UR", "VDD",
                                   "UR", dp])],
                 {"LL": dn, "UR": dp}, lvt=True, track=TRACK, name=name)


def p2_rows(c, y):
    """Latch PMOS, the clock inverter's PMOS, then the preamp's loads (stage 3, 2, 1)."""
    t = TRACK
    y = c.row(y, "p", 0.15, [(1, ["A", "LL", "VDD", "LL", "B"]), (1, ["X1", "LL", "VDD", "LL", "X2"])],
              {"LL": "CK"}, up=["A", "B", "X1", "X2"], track=t, name="xr1-4") + 0.3
    y = c.row(y, "p", 0.35, [(2, ["A", "LL", "VDD", "UR", "B"])],
              {"LL": "B", "UR": "A"}, lvt=True, track=t, name="xm5 xm6") + 0.3
    y = c.row(y, "p", 0.15, [(1, ["SA", "LL", "VDD", "UR", "SB"])],
              {"LL": "A", "UR": "B"}, up=["SA", "SB"], track=t, name="xi1p xi2p") + 0.3
    y = c.row(y, "p", 0.15, [(3, ["VDD", "LL", None, "UR", None, "LR", "Q"])],
              {"LL": "SB", "UR": "RST", "LR": "QB"}, up=["Q"], track=t, name="xh5 xh6 xh7") + 0.3
    # the output NOR's series PMOS (COMP | QB | PO1 | RST | VDD), then xh1, xh2
    y = c.row(y, "p", 0.15, [(3, ["COMP", "LL", None, "UL", "VDD"]), (2, ["VDD", "LR", None, "UR", "QB"])],
              {"LL": "QB", "UL": "RST", "LR": "SA", "UR": "Q"}, up=["COMP"], track=t,
              name="xo1 xo3 xh1 xh2") + 0.3
    y = c.row(y, "p", 0.15, [(2, ["CK", "LL", "VDD", "LL", "CK"])],
              {"LL": "CLK"}, up=["CK"], track=t, name="xik") + 0.3
    # stage 3 loads: 8/0.5 diodes, 4/0.5 cross (fingers of 2 um, two rows)
    for i in range(2):
        y = load_row(c, y, 0.5, 2, "PN", "PO", "xd31 xd32 xc31 xc32") + 0.3
    # stage 2 loads: 28/0.7 and 14/0.7 (fingers of 7 um)
    for i in range(2):
        y = load_row(c, y, 0.7, 7, "A2N", "A2P", "xd21 xd22 xc21 xc22") + 0.3
    # stage 1 loads: 75/0.75 and 37.5/0.75 (fingers of 9.375 um), three fingers a row: a row on (a, b) holds a's diode, b's diode and
    # the cross device that drains into b (gate a), sharing VDD; eight rows hold 8 diode fingers a
    # side and 4 cross fingers a side.  Net a is contacted on the lower bar and b on the upper: A1N
    # is a in rows 0, 3, 4, 7 and b in the others, and the odd rows are drawn mirror images in x, so
    # that each side has four lower and four upper bars and its fingers spread alike.
    for i in range(8):
        a, b = ("A1N", "A1P") if i in (0, 3, 4, 7) else ("A1P", "A1N")
        items = [a, "LL", "VDD", "UR", b, "LL", "VDD"]
        if i % 2:
            items = items[::-1]
        y = c.row(y, "p", 0.75, [(9.375, items)], {"LL": a, "UR": b}, lvt=True, track=TRACK,
                  name="xd11 xd12 xc11 xc12") + (0.3 if i < 7 else 0)
    return y


def pair_rows(c, y, order, wf, l, dn, dp, gn, gp, t, lvt=False, name=""):
    """A differential pair whose two halves share the source column t: a row 'AB' holds two fingers
    of the half on gn (drain dn), then two of the half on gp (drain dp); 'BA' the other way round."""
    for o in order:
        if o == "AB":
            items = [dn, "LL", t, "UR", dp, "UR", t, "LL", dn]
        else:
            items = [dp, "UR", t, "LL", dn, "LL", t, "UR", dp]
        y = c.row(y, "n", l, [(wf, items)], {"LL": gn, "UR": gp}, up=[dn, dp], lvt=lvt,
                  track=TRACK, name=name) + 0.3
    return y


def n1_rows(c, y):
    """Preamp NMOS (stage 2 and its tail, stage 3 and its tail with the bias diode, stage 1's
    tail, the stage-1 pair), then the sampler driver's NMOS.  Bias and tails all use fingers of
    2/0.5, so that the mirror ratios are finger counts: xmb 2, xt3 4, xt2 8, xt1 15."""
    t = TRACK
    # stage 2: 16/0.5 a side (xb1: A2N, gate A1P; xb2: A2P, gate A1N), ABBA
    y = pair_rows(c, y, ("BA", "AB"), 4, 0.5, "A2P", "A2N", "A1N", "A1P", "T2", name="xb1 xb2")
    y = c.row(y, "n", 0.5, [(2, ["VSS"] + ["LL", "T2", "LL", "VSS"] * 4)],
              {"LL": "IB"}, up=["T2"], track=t, name="xt2") + 0.3
    # stage 3: 8/0.5 a side (xe1: PN, gate A2P; xe2: PO, gate A2N)
    y = pair_rows(c, y, ("BA", "AB"), 2, 0.5, "PO", "PN", "A2N", "A2P", "T3", name="xe1 xe2")
    y = c.row(y, "n", 0.5, [(2, ["VSS", "LL", "T3", "LL", "VSS", "LL", "T3", "LL", "VSS", "LL", "IB",
                                 "LL", "VSS"])],
              {"LL": "IB"}, up=["T3"], track=t, name="xt3 xmb") + 0.3
    y = c.row(y, "n", 0.5, [(2, ["VSS"] + ["LL", "T1", "LL", "VSS"] * 4)],
              {"LL": "IB"}, up=["T1"], track=t, name="xt1 a") + 0.3
    y = c.row(y, "n", 0.5, [(2, ["T1", "LL", "VSS", "LL", "T1", "LL", "VSS", "LL", "T1", "LL", "VSS",
                                 "LL", "T1", "LL", "VSS"])],
              {"LL": "IB"}, up=["T1"], track=t, name="xt1 b") + 0.3
    # stage-1 pair, lvt 60/0.5 a side: four rows A B / B A / B A / A B (common centroid), two
    # fingers of 7.5 um a side in each row, a dummy finger at each end (gate, source and drain all on
    # T1: a shorted device, which LVS drops and the schematic need not list)
    # The gates' contacts alternate too: GN's fingers are contacted on the lower poly bar (left) in
    # the first and third rows and on the upper bar (right) in the second and fourth, GP's the other
    # way, so that each gate line has two lower and two upper bars, as its mirror image has.
    for i, order in enumerate(("AB", "BA", "BA", "AB")):
        gl, gu = ("GN", "GP") if i % 2 == 0 else ("GP", "GN")
        left = "A1N" if order == "AB" else "A1P"
        right = "A1P" if order == "AB" else "A1N"
        kl = "LL" if left == ("A1N" if gl == "GN" else "A1P") else "UR"
        kr = "UR" if kl == "LL" else "LL"
        items = ["T1", "UL", "T1", kl, left, kl, "T1", kr, right, kr, "T1", "LR", "T1"]
        y = c.row(y, "n", 0.5, [(7.5, items)], {"LL": gl, "UR": gu, "UL": "T1", "LR": "T1"},
                  up=["A1N", "A1P"], lvt=True, track=t, name="xa1 xa2") + 0.3
    # sampler driver NMOS
    y = c.row(y, "n", 1.0, [(0.42, ["N1", "LL", "VSS", "UR", "D1"])],
              {"LL": "TS", "UR": "N1"}, up=["D1"], track=t, name="xq1n xq2n") + 0.3
    y = c.row(y, "n", 1.0, [(0.42, ["N2", "LL", "VSS", "UR", "D2"])],
              {"LL": "D1", "UR": "N2"}, up=["D2"], track=t, name="xq3n xq4n") + 0.3
    # NAND (TS, D2) to S12X, then the inverters S12X to S12 and S12 to S12B; S12X's bar is the row's
    # top one, so that no other gate's riser crosses it where it meets its track (-1) at the left end
    y = c.row(y, "n", 0.15, [(1, ["S12X", "LL", None, "LR", "VSS"]), (1, ["VSS", "UL", "S12"]),
                             (1, ["VSS", "UR", "S12B"])],
              {"LL": "TS", "LR": "D2", "UL": "S12X", "UR": "S12"}, up=["S12", "S12B"], track=t,
              name="xa1n xa2n xa3n xa4n") + 0.3
    y = c.row(y, "n", 0.15, [(0.5, ["S34B", "LL", "VSS", "UR", "S34"])],
              {"LL": "D1", "UR": "S34B"}, track=t, name="xb1n xb2n") + 0.3
    y = c.row(y, "n", 0.15, [(0.5, ["S56", "LL", "VSS", "UR", "S56"]), (0.5, ["VSS", "LR", "S56B"])],
              {"LL": "TS", "UR": "D2", "LR": "S56"}, up=["S56B"], track=t, name="xc1n xc2n xc3n")
    return y


def switch_rows(c, y, kind, l, w12, w36, g12, g34, g56, lvt=True, order=("12", "3456"), l12=None,
                nf12=2):
    """The transmission gates' halves of one kind: S1/S2 (TOPP-VIP, TOPN-VIN) and S5, S3, S4, S6
    in one diffusion (TOPP | GP | VCM | GN | TOPN).  Each gate is contacted at both ends, its poly
    and met1 bars crossing both halves alike.  S1/S2: nf12 fingers (1 or 2) of w12 by l12 (default
    l) a side, mirror images (one finger: TOPP | VIP and VIN | TOPN)."""
    t = TRACK
    s1 = ["TOPP", "LL", "VIP", "LL", "TOPP"] if nf12 == 2 else ["TOPP", "LL", "VIP"]
    s2 = ["TOPN", "LR", "VIN", "LR", "TOPN"] if nf12 == 2 else ["VIN", "LR", "TOPN"]
    for o in order:
        if o == "12":
            y = c.row(y, kind, l12 or l, [(w12, s1), (w12, s2)],
                      {"LL": g12, "LR": g12}, up=["TOPP", "TOPN"], lvt=lvt, track=t,
                      name=f"s1 s2 {kind}") + 0.3
        elif g34 is not None:
            y = c.row(y, kind, l, [(w36, ["TOPP", "UL", "GP", "LL", "VCM", "LR", "GN", "UR", "TOPN"])],
                      {"LL": g34, "LR": g34, "UL": g56, "UR": g56}, up=["TOPP", "TOPN"], lvt=lvt,
                      track=t, name=f"s3-s6 {kind}") + 0.3
        else:           # S5 and S6 alone (S3 and S4 have no PMOS half)
            y = c.row(y, kind, l, [(w36, ["TOPP", "UL", "GP"]), (w36, ["GN", "UR", "TOPN"])],
                      {"UL": g56, "UR": g56}, up=["TOPP", "TOPN"], lvt=lvt,
                      track=t, name=f"s5 s6 {kind}") + 0.3
    return y - 0.3


def p1_rows(c, y):
    """Sampler driver PMOS, then the switches' PMOS halves (S1/S2 lvt 12/0.55, one finger each, as in
    the schematic: the lvt pfet's hold leakage falls with L and is larger per finger at narrow
    width; S5, S6 lvt 1/0.35; S3 and S4 are NMOS alone)."""
    t = TRACK
    y = c.row(y, "p", 1.0, [(0.84, ["N1", "LL", "VDD", "UR", "D1"])],
              {"LL": "TS", "UR": "N1"}, up=["D1"], track=t, name="xq1p xq2p") + 0.3
    y = c.row(y, "p", 1.0, [(0.84, ["N2", "LL", "VDD", "UR", "D2"])],
              {"LL": "D1", "UR": "N2"}, up=["D2"], track=t, name="xq3p xq4p") + 0.3
    y = c.row(y, "p", 0.15, [(1, ["S12X", "LL", "VDD", "LR", "S12X"]), (2, ["VDD", "UL", "S12"]),
                             (2, ["VDD", "UR", "S12B"])],
              {"LL": "TS", "LR": "D2", "UL": "S12X", "UR": "S12"}, up=["S12", "S12B"], track=t,
              name="xa1p xa2p xa3p xa4p") + 0.3
    y = c.row(y, "p", 0.15, [(1, ["S34B", "LL", "VDD", "UR", "S34"]), (1, ["VDD", "LR", "S56B"])],
              {"LL": "D1", "UR": "S34B", "LR": "S56"}, up=["S56B"], track=t, name="xb1p xb2p xc3p") + 0.3
    y = c.row(y, "p", 0.15, [(2, ["VDD", "LL", None, "UR", "S56"])],
              {"LL": "TS", "UR": "D2"}, track=t, name="xc1p xc2p") + 0.3
    return switch_rows(c, y, "p", 0.35, 12, 1, "S12B", None, "S56B", order=("3456", "12"), l12=0.55,
                       nf12=1)


def n3_rows(c, y):
    """The switches' NMOS halves next to the capacitors (S1/S2 lvt two 5/0.15 fingers each;
    S3 to S6 lvt 1/0.15)."""
    return switch_rows(c, y, "n", 0.15, 5, 1, "S12", "S34", "S56", order=("12", "3456"))


def build():
    c = Column()
    straps = []                 # (net, y) met3 straps across the cell
    ends = {}                   # extra track ends: (net, k) -> (ya, yb)
    y = 0.5
    regions = {}
    for name, kind, rows, sup, ks in (("N2", "n", n2_rows, "VSS", [0]), ("P2", "p", p2_rows, "VDD", [16]),
                                      ("N1", "n", n1_rows, "VSS", [0, *SHIELD, 16]),
                                      ("P1", "p", p1_rows, "VDD", [0, 16]),
                                      ("N3", "n", n3_rows, "VSS", [0, *SHIELD, 16])):
        r0 = y
        y1 = rows(c, r0 + 0.41 + 0.5)
        r1 = y1 + 0.5 + 0.41
        c.ring(r0, r1, kind, sup, ks)
        straps.append((sup, r0 + 0.205))
        regions[name] = (r0, r1)
        y = r1 + 1.0
    ytr = y                     # top of the transistors
    # VIP and VIN leave at the top between the capacitors: a met3 jog just above the transistors
    # from their tracks (4, 12) to tracks 7 and 9, which run up the gap
    ycell = ytr + 1.34 + 2.0 + CAP_L + 0.14 + 0.6
    for net, k0, k1 in (("VIP", 4, 7), ("VIN", 12, 9)):
        c.box("m3", min(tx(k0), tx(k1)) - 0.165, ytr - 0.165, max(tx(k0), tx(k1)) + 0.165, ytr + 0.165)
        c.sq("via2", tx(k0), ytr, 0.2)
        c.sq("via2", tx(k1), ytr, 0.2)
        ends[(net, k0)] = (ytr, ytr)
        ends[(net, k1)] = (ytr, ycell - 0.2)
        c.label("m2lbl", net, tx(k1), ycell - 0.3)
    # capacitors
    yc0 = ytr + 1.34 + 2.0      # room for the top-plate via islands below the capacitors
    for i, (x0, top, bot, k) in enumerate(((CAP_X[0], "TOPP", "RAMP_N", TRACK["TOPP"]),
                                           (CAP_X[1], "TOPN", "RAMP_P", TRACK["TOPN"]))):
        c.box("capm", x0, yc0, x0 + CAP_W, yc0 + CAP_L)
        c.box("m3", x0 - 0.14, yc0 - 0.14, x0 + CAP_W + 0.14, yc0 + CAP_L + 0.14)
        c.label("m3lbl", bot, x0 + CAP_W / 2, yc0 + CAP_L / 2)
        xv = tx(k)
        # via3 column on the capacitor's top plate, met4 over it and down to the via island
        nv = int((CAP_L - 0.28 - 0.2) // 0.4) + 1
        for j in range(nv):
            c.sq("via3", xv, yc0 + 0.24 + j * 0.4, 0.2)
        yi1 = yc0 - 1.34                            # island top: 1.34 um below the capm
        c.box("m4", xv - 0.2, yi1 - 0.8, xv + 0.2, yc0 + CAP_L - 0.1)
        c.box("m3", xv - 0.25, yi1 - 1.0, xv + 0.25, yi1)
        c.sq("via3", xv, yi1 - 0.25, 0.2)
        c.sq("via2", xv, yi1 - 0.75, 0.2)
        ends[(top, k)] = (yi1 - 0.75, yi1 - 0.75)
    ends[("COMP", TRACK["COMP"])] = (0.2, 0.2)
    c.label("m2lbl", "COMP", tx(TRACK["COMP"]), 0.2)
    # The outer tracks 0 and 16 carry the same supply side by side wherever GP and GN run beside
    # them (N1, P1, N3: VSS, VDD, VSS on both), so that the two gate lines have the same neighbours;
    # in N2 and P2 track 0 is VSS and track 16 VDD.  VDD reaches P1 from P2 on two met4 lines at the
    # cell's edges (x = 0.4 and 9.6, mirror images), from P2's VDD strap to P1's; VSS reaches N3 on
    # tracks 0 and 16 and on the shields 2 and 14.
    ends[("VSS", 0)] = (0.2, 0.2)
    ends[("VDD", 16)] = (0.2, 0.2)
    y_p2, y_p1 = regions["P2"][0] + 0.205, regions["P1"][0] + 0.205
    for xm in (0.4, P - 0.4):
        c.box("m4", xm - 0.2, y_p2 - 0.25, xm + 0.2, y_p1 + 0.25)
        c.sq("via3", xm, y_p2, 0.2)
        c.sq("via3", xm, y_p1, 0.2)
    # global inputs: a met3 strap across the cell (between two of the net's vias where they lie
    # apart, else just past its last one), 0.85 um or more from every other strap
    for net in ("CLK", "RST", "IB", "TS", "VCM"):
        ys = sorted(yy for k, yy in c.vias[net])
        cands = [(a + b) / 2 for a, b in zip(ys, ys[1:]) if b - a >= 0.6] + [ys[0] - 0.6, ys[-1] + 0.6]
        ok = [yy for yy in cands if all(abs(yy - s) >= 0.85 for _, s in straps)]
        assert ok, f"no room for the {net} strap"
        straps.append((net, ok[0]))
        ends[(net, TRACK[net])] = (min(ys[0], ok[0]), max(ys[-1], ok[0]))
    for net, ys in straps:
        k = TRACK[net]
        c.box("m3", 0.0, ys - 0.25, P, ys + 0.25)
        c.sq("via2", tx(k), ys, 0.2)
        c.label("m3lbl", net, 0.5 if net not in ("VDD", "VSS") else 9.5, ys)
    # the two lines of each differential pair run over the same length: each track is drawn from
    # the lower of the two lines' lowest vias to the higher of their highest
    for p_, n_ in (("GP", "GN"), ("A1P", "A1N"), ("TOPP", "TOPN")):
        ys = [yy for net in (p_, n_) for k, yy in c.vias[net] if k == TRACK[net]]
        ys += [yy for net in (p_, n_) for (nn, k), ab in ends.items() if nn == net for yy in ab]
        for net in (p_, n_):
            ends[(net, TRACK[net])] = (min(ys), max(ys))
    bad = c.tracks(ends)
    return c, bad, (P, ycell), regions


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
    c, bad, (w, h), regions = build()
    for b in bad:
        print("ERROR:", b)
    print(f"column: {w:.2f} x {h:.2f} um, {len(c.rows)} rows")
    c.ly.write(out)
    sys.exit(1 if bad else 0)
