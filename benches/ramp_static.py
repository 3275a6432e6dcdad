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
import ramp_dnl  # noqa: E402

FIGURE = re.compile(r"^(headroom_mv) = (\S+)\s*$")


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


def run_deck(folder, template, header, netlist):
    own_init(folder)
    (folder / "run.sp").write_text(deck_text((ROOT / "benches" / template).read_text(), header, netlist))
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    out = (folder / "run.log").read_text(errors="replace")
    print("# ngspice took %.0f s of CPU" % (usage.ru_utime + usage.ru_stime), flush=True)
    bad = log_error(out)
    if code != 0 or bad:
        raise BenchError("ngspice failed in %s: %s" % (folder, bad or "exit %d" % code))
    return out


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
