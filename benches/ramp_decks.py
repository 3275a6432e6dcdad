#!/usr/bin/env python3
"""Write the ramp decks: benches/ramp.sp (the static ramp bench, the CI bench, run by
benches/ramp_static.py) and benches/ramp_tran.sp (the transient at the converter's timing,
`make ramp-tran`). Both hold the whole generator (servo, array,
two buffers, spice/ramp_gen.sp) with each ramp line under its column load; only the code's drive and
the analysis differ. The outputs say that they are generated.

Run from the project root: python3 benches/ramp_decks.py
"""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NT = 127                 # unary cells T0..T126, 8 units each
NB = 3                   # binary cells B0..B2: 1, 2, 4 units
P_NS = 50                # converter clock: one code every 50 ns
READ_NS = 25             # the latch strobes 25 ns after the code's step (falling clock edge)
EDGE_NS = 0.5            # the logic's output edge (dac_bridge t_rise, t_fall in the channel)
HOLD0 = 2                # periods of code 0 before code 1 (the run starts from code 0's DC point)
HOLD1 = 12               # periods of code 1023 at the end

COMMON = """\
vdd vdd 0 {vdd}
ibp vdd ib_bufp 10u
ibn vdd ib_bufn 10u
* VREF = 0.5 V through 1 kohm (a reference buffer's output resistance)
vref0 vref0 0 0.5
rref vref0 vref 1k
vcm0 vcm0 0 0.8
* TRIM = 32 (100000) through 1 kohm each, a static register's drive
vddl vddl 0 {vdd}
rtr0 trim0 0 1k
rtr1 trim1 0 1k
rtr2 trim2 0 1k
rtr3 trim3 0 1k
rtr4 trim4 0 1k
rtr5 trim5 vddl 1k
"""

SERVO_BIAS = "* the servo's bias current\nibs vdd ib_srv 10u\n"

LOAD = """\
* each ramp line and its column load: 1 mm of metal 2, 4 um wide (31 ohm, 2 x 150 fF), 64 columns'
* Cs as one kit MIM of 64 pF whose top plate sits at VCM through 5 kohm, 64 x 20 fF of bottom plate,
* and the line's own 32 pF of MIM at the columns (spice/channel.sp)
rlinep gen_p ramp_p 31
clinep1 gen_p 0 150f
clinep2 ramp_p 0 150f
xcsp topp ramp_p sky130_fd_pr__cap_mim_m3_1 w=178.7 l=178.7
cbpp ramp_p 0 1.28p
rtopp topp vcm0 5k
xcdp ramp_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16
rlinen gen_n ramp_n 31
clinen1 gen_n 0 150f
clinen2 ramp_n 0 150f
xcsn topn ramp_n sky130_fd_pr__cap_mim_m3_1 w=178.7 l=178.7
cbpn ramp_n 0 1.28p
rtopn topn vcm0 5k
xcdn ramp_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16
"""

# the array devices whose Vds - Vdsat the static bench reports (headroom_mv): reference, pedestals,
# the units and cascodes of cells T0, T63, T126, B0, B1, B2
P = "sky130_fd_pr__pfet_01v8"
PL = "sky130_fd_pr__pfet_01v8_lvt"
HEAD = ["xgen.xarr.xref.xmref_u.m" + P, "xgen.xarr.xmpedp_u.m" + P, "xgen.xarr.xmpedn_u.m" + P,
        "xgen.xarr.xmpedp_c.m" + PL, "xgen.xarr.xmpedn_c.m" + PL]
for cell in ("t0", "t63", "t126", "b0", "b1", "b2"):
    HEAD += ["xgen.xarr.x%s.xmu.m%s" % (cell, P), "xgen.xarr.x%s.xmc.m%s" % (cell, PL)]


def inputs():
    """Names of the code inputs in ramp_gen's order: T0..T126 then B0..B2."""
    return ["t%d" % i for i in range(NT)] + ["b%d" % j for j in range(NB)]


GEN_PORTS = ["VDD", "VSS", "IB_SRV", "IB_BUFP", "IB_BUFN", "VREF"] + ["TRIM%d" % k for k in range(6)]


def gen_ports():
    """The ports of spice/ramp_gen.sp's subcircuit, in order."""
    text = open(os.path.join(ROOT, "spice", "ramp_gen.sp")).read()
    lines = text[text.index(".subckt ramp_gen"):].split("\n")
    words = lines[0].split()[2:]
    for ln in lines[1:]:
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    return words


def instance():
    expect = GEN_PORTS + [n.upper() for n in inputs()] + ["RP", "RN", "RAMP_P", "RAMP_N"]
    if gen_ports() != expect:
        raise SystemExit("ramp_decks: spice/ramp_gen.sp's ports are not the ones this script wires")
    pins = ["vdd", "0", "ib_srv", "ib_bufp", "ib_bufn", "vref"] + ["trim%d" % k for k in range(6)]
    pins += inputs() + ["rp", "rn", "gen_p", "gen_n", "ramp_gen"]
    return wrap("xgen", pins) + "\n"


def wrap(head, items):
    """A long element line folded with '+' continuations."""
    lines, line = [], head
    for it in items:
        if len(line) + len(it) + 1 > 96:
            lines.append(line)
            line = "+"
        line += " " + it
    lines.append(line)
    return "\n".join(lines)


def high(name, code):
    """Is input `name` high at `code` (the logic's decoder, rtl/adc_ctrl.sv)?"""
    if name[0] == "t":
        return code >= 8 * (int(name[1:]) + 1)
    return (code >> int(name[1:])) & 1 == 1


# ---------------------------------------------------------------------------------------------
# Static deck: a DC sweep of VS, a step counter (0, 1, 2, ...), through a schedule in which every
# input that the decoder changes from code k-1 to k (B0, B1, B2, and a T input at each eighth code)
# moves from rail to rail in one sweep step, and that step is the read of code k: 1024 reads after
# START rest steps at code 0. Each input is a B-source of v(vs) (a PWL table) through 1 kohm; a
# node CD, also a PWL of v(vs), carries the code: an integer at each read (-0.5 before code 0).
# An earlier schedule moved one input a step and rested a step before each read (2943 steps); at
# tt this one reads the same DNL to 1.4e-7 LSB in 29,094 Newton iterations against 67,166
# (docs/notes.md item 14).
# ---------------------------------------------------------------------------------------------
START = 3                # rest steps at code 0 before its read (the sweep's first points)
ORDER = ["b0", "b1", "b2"]


def flips(name):
    """The codes k at which input `name` changes between k-1 and k, with the new level (0 or 1)."""
    out = []
    for k in range(1, 1024):
        a, b = high(name, k - 1), high(name, k)
        if a != b:
            out.append((k, 1 if b else 0))
    return out


def schedule():
    """Return (tables, code, nsteps): for each input its PWL points (step, level 0..1), the PWL
    points of the code node, and the number of sweep steps; reads at integer code values."""
    names = inputs()
    level = {n: (1.0 if high(n, 0) else 0.0) for n in names}
    tables = {n: [(0, level[n])] for n in names}
    code = [(0, -0.5), (START - 1, -0.5), (START, 0.0)]
    s = START
    for k in range(1, 1024):
        moving = [n for n in ORDER if high(n, k) != high(n, k - 1)]
        moving += ["t%d" % (k // 8 - 1)] if k % 8 == 0 else []
        for n in moving:
            new = 1.0 if high(n, k) else 0.0
            tables[n].append((s, level[n]))
            tables[n].append((s + 1, new))
            level[n] = new
        s += 1
        code.append((s, float(k)))
    code.append((s + 1, 1023.5))
    for n in names:
        tables[n].append((s + 1, level[n]))
    return tables, code, s


def pwl_source(head, ctrl, pts, scale=""):
    # drop repeated levels in a row (keeping the ends of each flat stretch)
    keep = []
    for i, (x, y) in enumerate(pts):
        if 0 < i < len(pts) - 1 and pts[i - 1][1] == y and pts[i + 1][1] == y:
            continue
        keep.append((x, y))
    items = ["%d, %.6g," % (x, y) for x, y in keep]
    items[-1] = items[-1].rstrip(",")
    return wrap("%s v=%spwl(v(%s)," % (head, scale, ctrl), items) + ")"


def static_deck():
    tables, code, nsteps = schedule()
    out = ["* ramp bench (static): the ramp generator's transfer over all 1024 codes, read at DC.",
           "* GENERATED by benches/ramp_decks.py: edit that script, not this file. Run by",
           "* benches/ramp_static.py, which puts the corner's models and the blocks in front.",
           "* The whole generator (spice/ramp_gen.sp: servo, array, two buffers) with each ramp line",
           "* under its column load. A DC sweep of VS, a step counter, through a schedule from code 0 to",
           "* 1023: from code k-1 to k every input that the logic's decoder changes (B0, B1, B2, and a",
           "* T input at each eighth code) moves from rail to rail in one step, and that step is the",
           "* read of code k, Newton going on from the last point (docs/notes.md item 14). Each",
           "* input is a B-source of v(vs) through 1 kohm (a logic gate's drive); the node CD carries the",
           "* code, an integer at each read. The sweep runs with the buffers' bias currents at 0: their",
           "* PMOS input gates load RP, RN with nothing at DC, so RP, RN are those of the biased",
           "* generator, and with the buffers biased ngspice's Newton fell back to gmin stepping at 4",
           "* to 7 times as many steps (docs/notes/ramp.md). Then the buffers are biased and codes 0 and 1023",
           "* are solved again for the swing at RAMP_P, RAMP_N. ramp_dc.txt: CD, RP, RN (RAMP_P, RAMP_N",
           "* unbiased, unused) at every step; ramp_ends.txt: the same at codes 0 and 1023, biased;",
           "* benches/ramp_dnl.py reads both. headroom_mv: the smallest Vds - Vdsat of the",
           "* array's saturated devices (reference, pedestals, the units and cascodes of cells T0, T63,",
           "* T126, B0, B1, B2) over the whole sweep. ramp_nodesets.spice (written by ramp_static.py",
           "* from this circuit's operating point at code 0) guides the sweep's restarts from scratch.",
           ".include spice/ramp_gen.sp", COMMON, SERVO_BIAS,
           "* the step counter (the swept variable) and the code it stands for",
           "vs vs 0 0",
           pwl_source("bcd cd 0", "vs", code),
           "* the decoder, bench only: T_i high for code >= 8(i+1), B_j bit j of the code"]
    for n in inputs():
        out.append(pwl_source("b%s %sd 0" % (n, n), "vs", tables[n], "{vdd}*"))
    for n in inputs():
        out.append("r%s %sd %s 1k" % (n, n, n))
    out.append(instance())
    out.append(LOAD)
    out.append(NODESET_INCLUDE)
    first = [x for x, c in code if c == 0.0][0]
    out.append(STATIC_CONTROL % (nsteps, first, first, nsteps, nsteps))
    return "\n".join(out) + "\n"


def headroom_lines():
    lines = ["let hmin = 10"]
    for d in HEAD:
        lines += ["let h = vecmin(abs(@m.%s[vds]) - abs(@m.%s[vdsat]))" % (d, d),
                  "if h < hmin", "  let hmin = h", "end"]
    lines += ["let hmv = 1000*hmin", 'echo "headroom_mv = $&hmv"']
    return "\n".join(lines)


def save_lines():
    vecs = ["v(cd)", "v(rp)", "v(rn)", "v(ramp_p)", "v(ramp_n)"]
    for d in HEAD:
        vecs += ["@m.%s[vds]" % d, "@m.%s[vdsat]" % d]
    return wrap("save", vecs)


# The nodesets (benches/ramp_static.py writes them into the run folder from the same circuit's
# operating point at code 0): ngspice holds them only while it solves a point from scratch (the
# sweep's first point, and the restart after a point on which Newton did not converge), and lets
# them go before that point converges, so no read depends on them.
NODESET_FILE = "ramp_nodesets.spice"
NODESET_INCLUDE = """\
* guesses for the sweep's restarts from scratch: every node of the generator that the code does not
* move, at its value at code 0 in this run's corner (benches/ramp_static.py); without them each
* restart was a gmin stepping of about 550 Newton iterations, at every T cell's flip at ss
.include %s
""" % NODESET_FILE

STATIC_CONTROL = """\
* abstol 0.1 nA (default 1 pA): 0.25 uV at 2.5 kohm, far below the 5 uV (0.01 LSB) that DNL needs
.options abstol=1e-10 klu
.control
* the sweep with the buffers' bias currents at 0
alter ibp = 0
alter ibn = 0
%s
dc vs 0 %%d 1
%s
let cd = v(cd)
setscale cd
set wr_singlescale
set wr_vecnames
wrdata ramp_dc.txt v(rp) v(rn) v(ramp_p) v(ramp_n)
* the buffers biased (10 uA each): codes 0 and 1023 solved again, at their read steps
alter ibp = 10u
alter ibn = 10u
dc vs %%d %%d 1
let cd = v(cd)
setscale cd
wrdata ramp_ends.txt v(rp) v(rn) v(ramp_p) v(ramp_n)
unset wr_vecnames
set appendwrite
dc vs %%d %%d 1
let cd = v(cd)
setscale cd
wrdata ramp_ends.txt v(rp) v(rn) v(ramp_p) v(ramp_n)
.endc
.end
""" % (save_lines(), headroom_lines())


# ---------------------------------------------------------------------------------------------
# Transient deck: the code steps every 50 ns with the logic's 0.5 ns edges through 1 kohm, from
# PWL sources (which set breakpoints at every edge), and is read 25 ns after each step.
# ---------------------------------------------------------------------------------------------
def step_time_ns(k):
    """The time at which code k (k >= 1) is put on the array: a rising clock edge."""
    return (k + HOLD0) * P_NS - READ_NS


def tran_source(name):
    pts = [(0.0, 1 if high(name, 0) else 0)]
    for k, new in flips(name):
        t = step_time_ns(k)
        pts.append((t, 1 - new))
        pts.append((t + EDGE_NS, new))
    items = ["%gn" % t + " " + ("{vdd}" if lv else "0") for t, lv in pts]
    return wrap("v%s %sd 0 pwl(" % (name, name), items) + " )"


def tran_deck():
    stop = (1023 + HOLD0 + HOLD1) * P_NS
    out = ["* ramp_tran bench: the ramp generator's transfer over all 1024 codes at the converter's timing.",
           "* GENERATED by benches/ramp_decks.py: edit that script, not this file.",
           "* The same generator and load as the ramp bench (benches/ramp.sp). The code starts at 0 (its",
           "* DC point) and steps every %d ns from code 1 at %d ns; each input is a PWL source with the" % (P_NS, step_time_ns(1)),
           "* logic's %g ns edges through 1 kohm (the channel's dac_bridge and drive), so every edge is" % EDGE_NS,
           "* a breakpoint. Each code is read %d ns after its step, when the columns' latches strobe it:" % READ_NS,
           "* at multiples of %d ns (linearize). ramp_tran.txt: cd = time/%dn - %d, the integer rows" % (P_NS, P_NS, HOLD0),
           "* 0..1023 the codes, rows before 0 code 0 held and rows past 1023 code 1023 held.",
           "* Also written: the units' gate (IRAMP) and the cascode gate (VC), for the cause of any error.",
           ".include spice/ramp_gen.sp", COMMON, SERVO_BIAS]
    for n in inputs():
        out.append(tran_source(n))
    for n in inputs():
        out.append("r%s %sd %s 1k" % (n, n, n))
    out.append(instance())
    out.append(LOAD)
    out.append(""".options klu
.control
save v(rp) v(rn) v(ramp_p) v(ramp_n) v(xgen.iramp) v(xgen.xarr.vc)
tran %dn %dn 0 5n
linearize v(rp) v(rn) v(ramp_p) v(ramp_n) v(xgen.iramp) v(xgen.xarr.vc)
let cd = time/%dn - %d
setscale cd
set wr_singlescale
set wr_vecnames
wrdata ramp_tran.txt v(rp) v(rn) v(ramp_p) v(ramp_n) v(xgen.iramp) v(xgen.xarr.vc)
.endc
.end""" % (P_NS, stop, P_NS, HOLD0))
    return "\n".join(out) + "\n"


def main():
    with open(os.path.join(ROOT, "benches", "ramp.sp"), "w") as f:
        f.write(static_deck())
    with open(os.path.join(ROOT, "benches", "ramp_tran.sp"), "w") as f:
        f.write(tran_deck())


if __name__ == "__main__":
    main()
