#!/usr/bin/env python3
"""The ramp bench (static), a command bench of signoff: the ramp generator's transfer over all 1024
codes, read at DC. Runs benches/ramp.sp (written by benches/ramp_decks.py: the whole generator under
its column load, a DC sweep through every code) in $SIGNOFF_DIR with the corner's models
($SIGNOFF_HEADER) and the blocks ($SIGNOFF_NETLIST), then prints the figures of benches/ramp_dnl.py
(dnl_lsb, swing_mismatch_pct, ...) from its ramp_dc.txt and the sweep's headroom_mv.

ngspice runs with the bench's own start-up file: signoff's ($SPICE_USERINIT_DIR/.spiceinit) without
its `set ngbehavior` line. Under HSPICE compatibility ngspice's DC sweep fell back to gmin stepping
(a restart from scratch, about 1000 iterations) at many more points, and the sweep did not finish
in 30 minutes at tt (docs/notes/ramp.md); the whole generator's operating point at code 0 agreed
to 6 digits in both modes. A mismatch sample is drawn from the same seed, but the draw is not the
one that the HSPICE mode gives (the first sample at tt read up to 18 mV apart at code 0).

Two ngspice runs of the same circuit: first its operating point at code 0 (op/op.sp, the sweep's
deck with its analyses replaced by `op`, under signoff's own start-up file, which reads the netlist
about 6 times faster), whose node voltages become nodesets for the sweep (ramp_nodesets.spice,
every node that the code does not move); then the sweep (run.sp). For a mismatch sample the
operating point is then that of the HSPICE mode's draw, a near circuit: the nodesets are guesses
only, so that costs time at most, never a figure. ngspice
holds nodesets only while it solves a point from scratch: the sweep's first point and each restart
after a point where Newton did not converge. At ss Newton failed at every T cell's flip, and each
restart from scratch was a gmin stepping of about 550 iterations (docs/notes/ramp.md item 19); the
nodesets make it a few tens. They are let go before the point converges: no read depends on them.
Exits non-zero on an ngspice error, a missing or garbled value, or a missing file.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ramp_decks  # noqa: E402
import ramp_dnl  # noqa: E402

FIGURE = re.compile(r"^(headroom_mv) = (\S+)\s*$")
NODESET_FILE = ramp_decks.NODESET_FILE
# the operating point at code 0 (buffers unbiased, as in the sweep), every node voltage printed
OP_CONTROL = """\
.control
alter ibp = 0
alter ibn = 0
op
print all
.endc
.end
"""
VALUE = re.compile(r"^(\S+) = (\S+)\s*$")
# nodes that the code moves (and the sources' branch currents, and the kit devices' own internal
# nodes, named with '#'): no nodeset for them
MOVING = re.compile(r"#|^(vs|cd|rp|rn|gen_p|gen_n|ramp_p|ramp_n|topp|topn|[tb]\d+d?)$"
                    r"|^xgen\.xarr\.(rp\d|rn\d|xrl[pn]\w*\.)|\.(y|t|tb|gp|gn)$")
# nodes that must be in the operating point's print: else it did not print the circuit
NEEDED = ("xgen.iramp", "xgen.xarr.vc", "xgen.xsrv.s", "xgen.xarr.xt63.x")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set: run this bench through signoff" % name)
    return value


def log_error(text):
    """The first line of an ngspice log that reports an error, or None."""
    for line in text.splitlines():
        low = line.lower().strip()
        if low.startswith("error") or "fatal" in low or "simulation interrupted" in low \
                or "no convergence" in low or "timestep too small" in low \
                or "could not find include file" in low:
            return line.strip()
    return None


def read_headroom(text):
    values = [float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError("the sweep printed no single headroom_mv")
    return values[0]


def own_init(folder):
    """The bench's ngspice start-up file, in `folder`: signoff's ($SPICE_USERINIT_DIR/.spiceinit)
    without its ngbehavior line. Fails if signoff's file is missing or names no compatibility mode."""
    src = Path(env("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not src.is_file():
        raise BenchError("no ngspice start-up file at %s" % src)
    lines = src.read_text().splitlines()
    kept = [ln for ln in lines if not ln.strip().startswith("set ngbehavior")]
    if len(kept) == len(lines):
        raise BenchError("signoff's start-up file sets no ngbehavior: nothing to leave out")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kept) + "\n")


def deck_text(template, header, netlist):
    """The deck with the corner's models and the blocks after its title line, and the project's
    own includes (spice/...) made absolute."""
    title, rest = template.split("\n", 1)
    rest = re.sub(r"(?m)^\.include spice/", ".include %s/spice/" % ROOT, rest)
    return '%s\n.include "%s"\n.include "%s"\n%s' % (title, header, netlist, rest)


def op_deck(text):
    """The operating-point deck: the sweep's deck up to its .control block, without the nodesets'
    include, and OP_CONTROL. Fails unless the deck has exactly one .control line and the include."""
    lines = text.split("\n")
    controls = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    include = ".include %s" % NODESET_FILE
    if len(controls) != 1 or lines.count(include) != 1:
        raise BenchError("the sweep's deck has not one .control block and one nodeset include")
    kept = [ln for ln in lines[:controls[0]] if ln != include]
    return "\n".join(kept) + "\n" + OP_CONTROL


def nodesets(text):
    """.nodeset lines from an operating point's `print all` (lines `name = value`): every node
    voltage but those of MOVING. Fails on a garbled or non-finite value, a name printed twice, or a
    missing NEEDED node."""
    found = {}
    for line in text.splitlines():
        m = VALUE.match(line.strip())
        if not m or m.group(1).startswith(("Total", "Matrix", "Netlist", "Subckt")):
            continue
        name, word = m.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError("operating point: garbled value %r for %s" % (word, name))
        if not math.isfinite(value):
            raise BenchError("operating point: %s = %s" % (name, word))
        if name in found:
            raise BenchError("operating point: %s printed twice" % name)
        found[name] = value
    missing = [n for n in NEEDED if n not in found]
    if missing:
        raise BenchError("operating point: no value for %s" % ", ".join(missing))
    return ["%s v(%s)=%.10g" % (".nodeset", n, v) for n, v in found.items() if not MOVING.search(n)]


def run_ngspice(folder, name, text, init=None):
    """Write `text` to NAME.sp in `folder` and run ngspice on it there (log NAME.log), with `init`
    (default: the folder's own .spiceinit) as its start-up file; return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    if init is not None:
        (folder / ".spiceinit").write_text(init)
    (folder / (name + ".sp")).write_text(text)
    with open(folder / (name + ".log"), "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    out = (folder / (name + ".log")).read_text(errors="replace")
    print("# %s: ngspice took %.0f s" % (name, usage.ru_utime + usage.ru_stime), flush=True)
    bad = log_error(out)
    if code != 0 or bad:
        raise BenchError("ngspice failed in %s (%s.sp): %s" % (folder, name, bad or "exit %d" % code))
    return out


def signoff_init():
    """signoff's own start-up file ($SPICE_USERINIT_DIR/.spiceinit), as it is."""
    src = Path(env("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not src.is_file():
        raise BenchError("no ngspice start-up file at %s" % src)
    return src.read_text()


def run_deck(folder, template, header, netlist):
    """The operating point at code 0 (in folder/op, with signoff's start-up file: under HSPICE
    compatibility ngspice reads the netlist in about 3 s against about 25 s without it), its
    nodesets, then the sweep with the bench's own start-up file; returns the sweep's log."""
    init = signoff_init()
    own_init(folder)
    text = deck_text((ROOT / "benches" / template).read_text(), header, netlist)
    lines = nodesets(run_ngspice(folder / "op", "op", op_deck(text), init))
    (folder / NODESET_FILE).write_text("* nodesets from op/op.log (benches/ramp_static.py)\n"
                                       + "\n".join(lines) + "\n")
    return run_ngspice(folder, "run", text)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    headroom = read_headroom(run_deck(folder, "ramp.sp", header, netlist))
    ramp_dnl.report(str(folder / "ramp_dc.txt"), tran=False)
    print("headroom_mv = %.6g" % headroom)


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print("ramp_static: error: %s" % e, file=sys.stderr)
        sys.exit(1)
