"""Tests of benches/ramp_static.py (the static ramp bench's driver) and of the generated ramp decks."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ramp_decks  # noqa: E402
import ramp_static as rs  # noqa: E402

def test_read_headroom():
    assert rs.read_headroom("x\nheadroom_mv = 268.037\n") == pytest.approx(268.037)
    for text in ("", "headroom_mv = 1\nheadroom_mv = 2\n", "headroom_mv = nan\n"):
        with pytest.raises((rs.BenchError, ValueError)):
            rs.read_headroom(text)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xx)", "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small", "Simulation interrupted due to error!"])
def test_log_error_finds_errors(line):
    assert rs.log_error("ok\n%s\nmore\n" % line)


def test_log_error_passes_a_clean_log():
    assert rs.log_error("Note: Starting dynamic gmin stepping\nheadroom_mv = 268\n") is None


def test_own_init_drops_only_ngbehavior(tmp_path, monkeypatch):
    src = tmp_path / "signoff"
    src.mkdir()
    (src / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(src))
    rs.own_init(tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\nset numdgt=10\n"


def test_own_init_fails_without_signoffs_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    with pytest.raises(rs.BenchError):
        rs.own_init(tmp_path / "run")
    (tmp_path / "none").mkdir()
    (tmp_path / "none" / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(rs.BenchError):       # no compatibility mode to leave out
        rs.own_init(tmp_path / "run")


def read(name):
    with open(os.path.join(ROOT, "benches", name)) as f:
        return f.read()


def test_committed_decks_are_the_generators_output():
    assert read("ramp.sp") == ramp_decks.static_deck()
    assert read("ramp_tran.sp") == ramp_decks.tran_deck()


def test_schedule_reads_every_code_once_with_the_decoders_inputs():
    tables, code, nsteps = ramp_decks.schedule()
    reads = [(s, c) for s, c in code if c == int(c) and 0 <= c <= 1023]
    assert [c for _, c in reads] == list(range(1024))

    def level(name, step):
        pts = tables[name]
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            if x0 <= step <= x1:
                return y0 + (y1 - y0) * (step - x0) / (x1 - x0)
        raise AssertionError("step %d outside %s's table" % (step, name))

    for s, c in reads[::37] + reads[-3:]:
        for name in ramp_decks.inputs():
            assert level(name, s) == (1.0 if ramp_decks.high(name, int(c)) else 0.0), (name, c)


def test_decoder_matches_the_logic():
    # code 8(i+1) turns T_i on; B is the code's low three bits
    assert not ramp_decks.high("t0", 7) and ramp_decks.high("t0", 8)
    assert ramp_decks.high("t126", 1023) and not ramp_decks.high("t126", 1015)
    assert [ramp_decks.high("b%d" % j, 5) for j in range(3)] == [True, False, True]


def test_deck_text_puts_models_and_blocks_after_the_title():
    text = rs.deck_text("* title\n.include spice/ramp_gen.sp\nvs vs 0 0\n", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert lines[3] == ".include %s/spice/ramp_gen.sp" % rs.ROOT


def test_the_decks_wire_ramp_gen_by_its_own_port_list():
    ports = ramp_decks.gen_ports()
    assert ports[:6] == ["VDD", "VSS", "IB_SRV", "IB_BUFP", "IB_BUFN", "VREF"]
    assert ports[-4:] == ["RP", "RN", "RAMP_P", "RAMP_N"] and len(ports) == 6 + 6 + 130 + 4


OP_PRINT = """Circuit: ramp bench
xgen.iramp = 4.0086109548e-01
xgen.xarr.vc = 6.9027155945e-01
xgen.xsrv.s = 5.0011800000e-01
xgen.xarr.xt63.x = 1.2656000000e+00
xgen.xarr.xt63.y = 7.8075115466e-01
xgen.xarr.xt63.gp = 1.6200000000e+00
xgen.xarr.xrlp1a.rb = 3.7e-01
xgen.xarr.rp1 = 2.5e-01
rp = 3.7976429622e-01
t5 = 0.0000000000e+00
t5d = 0.0000000000e+00
vdd#branch = -2.787492820e-04
m.xgen.xbufp.xm0.msky130_fd_pr__pfet_01v8_lvt#dbody = 1.6e+00
xgen.xbufp.tail = 1.2e+00
Total iterations = 483
"""


def test_nodesets_keep_the_static_nodes_only():
    lines = rs.nodesets(OP_PRINT)
    assert lines == [".nodeset v(xgen.iramp)=0.4008610955", ".nodeset v(xgen.xarr.vc)=0.6902715594",
                     ".nodeset v(xgen.xsrv.s)=0.500118", ".nodeset v(xgen.xarr.xt63.x)=1.2656",
                     ".nodeset v(xgen.xbufp.tail)=1.2"]


@pytest.mark.parametrize("text", [
    "",                                                             # nothing printed
    OP_PRINT.replace("xgen.xarr.vc = ", "xgen.xarr.vcc = "),        # a needed node missing
    OP_PRINT.replace("6.9027155945e-01", "6.90x"),                   # garbled value
    OP_PRINT.replace("1.2e+00", "nan"),                              # not finite
    OP_PRINT + "xgen.iramp = 0.5\n"])                                # printed twice
def test_nodesets_fail_on_a_bad_operating_point(text):
    with pytest.raises(rs.BenchError):
        rs.nodesets(text)


def test_op_deck_is_the_sweeps_circuit_with_op_in_place_of_the_sweep():
    text = rs.deck_text(ramp_decks.static_deck(), "/h.spice", "/n.spice")
    op = rs.op_deck(text)
    assert op.startswith(text[:text.index(".include ramp_nodesets.spice")])
    assert ".include ramp_nodesets.spice" not in op and "\ndc " not in op
    assert op.endswith(rs.OP_CONTROL) and op.count(".control") == 1
    with pytest.raises(rs.BenchError):          # the sweep's deck must carry the nodesets' include
        rs.op_deck(text.replace(".include ramp_nodesets.spice\n", ""))


def test_signoff_init_is_read_as_it_is_and_must_exist(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(rs.BenchError):
        rs.signoff_init()
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    assert rs.signoff_init() == "set num_threads=1\nset ngbehavior=hsa\n"
