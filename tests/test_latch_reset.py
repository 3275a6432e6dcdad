"""The latch's reset (design review R25): RST high must hold COMP at 0 whatever the StrongARM core
decides, and COMP must follow the decisions once RST is low.  spice/latch.sp alone in ngspice at tt,
1.8 V, 27 C: CK is a 50 ns clock (high = compare), the inputs differ by +-20 mV about 0.98 V.
Each deck takes a few seconds."""
from pathlib import Path

from test_column_benches import LIB, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]

# A missing kit or ngspice fails these tests: nothing here is skipped.

# RST high from 0 to 160 ns (two decisions of INP > INN under it, CK high at 25-50 and 75-100 ns,
# and one more at 125-150 ns), low from 161 ns; INP > INN until 210 ns, INP < INN after.
# COMP is read: its largest value while RST is high (to 160 ns), at 199 ns (the decision at 175 ns,
# held through the reset phase from 200 ns), and at 299 ns (the decision of INP < INN at 275 ns).
DECK = """latch reset test
.lib {lib} tt
.temp 27
.include {root}/spice/latch.sp
vdd vdd 0 1.8
vck ck 0 pulse(0 1.8 25n 0.1n 0.1n 24.9n 50n)
vrst rst 0 pwl(0 1.8 160n 1.8 161n 0)
vd d 0 pwl(0 {vd} 210n {vd} 211n {vdn})
bip inp 0 v = 0.98 + v(d)/2
bin inn 0 v = 0.98 - v(d)/2
xl vdd 0 ck rst inp inn comp latch
ccomp comp 0 5f
.control
tran 0.05n 300n
meas tran under_rst max v(comp) from=1n to=160n
meas tran after_p find v(comp) at=199n
meas tran after_n find v(comp) at=299n
echo "under_rst = $&under_rst"
echo "after_p = $&after_p"
echo "after_n = $&after_n"
.endc
.end
"""


def run(tmp_path, vd, vdn, edit=None):
    text = DECK.format(lib=LIB, root=ROOT, vd=vd, vdn=vdn)
    if edit:
        text = (ROOT / "spice/latch.sp").read_text()
        for old, new in edit:
            assert old in text
            text = text.replace(old, new)
        (tmp_path / "latch.sp").write_text(text)
        text = DECK.format(lib=LIB, root=tmp_path, vd=vd, vdn=vdn).replace(
            f"{tmp_path}/spice/latch.sp", f"{tmp_path}/latch.sp")
    figures, log = run_ngspice(text, tmp_path, tmp_path, INIT, timeout=300)
    assert set(figures) == {"under_rst", "after_p", "after_n"}, log[-2000:]
    return figures


def test_rst_holds_comp_low_and_release_follows_the_decisions(tmp_path):
    f = run(tmp_path, 0.02, -0.02)
    assert f["under_rst"] < 0.1, "COMP rose while RST was high"
    assert f["after_p"] > 1.7, "INP > INN after RST fell did not set COMP"
    assert f["after_n"] < 0.1, "INP < INN did not clear COMP"


def test_opposite_order_also_follows(tmp_path):
    f = run(tmp_path, -0.02, 0.02)
    assert f["under_rst"] < 0.1
    assert f["after_p"] < 0.1
    assert f["after_n"] > 1.7


def test_an_inverter_output_follows_sa_under_rst(tmp_path):
    # the earlier output stage (COMP = NOT(QB), RST on Q only): COMP follows the core under RST,
    # so the test's first reading must see it (the check has teeth)
    f = run(tmp_path, 0.02, -0.02, edit=[
        ("xo1  PO1  RST VDD VDD", "xo1  PO1  VSS VDD VDD"),
        ("xo4  COMP RST VSS VSS", "xo4  COMP VSS VSS VSS")])
    assert f["under_rst"] > 1.7
