#!/usr/bin/env python3
"""Command benches of the whole channel on transistors: trim, gain, convert, power.

    python3 benches/convert.py gain|convert|power      (from signoff, with SIGNOFF_* set)

Every mode first runs what it needs in ngspice through $SIGNOFF_HEADER (the corner's models) and
$SIGNOFF_NETLIST (the leaf blocks), in $SIGNOFF_DIR, and prints figures as `name = number`.

- trim (part of gain and convert): at 1.8 V and 27 C of the corner's process, the logic's bench
  task converts -0.45 V and +0.45 V at trim code 32 in +-32-code windows and computes the trim code
  (tb/channel_seq.sv). A trim miss (window edge, code outside 0 to 63) fails the bench: no trimmed
  figure exists then.
Every window but the power bench's ends a few codes after its hit (a tail, tb/channel_seq.sv): the
codes after the hit carry nothing, and each clock costs about 3 CPU-seconds (review R13).
- gain: at the corner's supply and temperature (and each `at` point), with the trim held, it
  converts -0.45 V and +0.45 V and locates each transition from the top-plate difference read just
  before every strobe until the logic moves the input on (benches/channel.py, held_reads and
  crossing_code): gain error from the located transitions, never from two single codes (review R11).
- convert: with the trim held, three runs side by side (one core each, so that the bench's run
  stays near 10 minutes), each led by the zero-input conversion: the eight inputs from -0.4 V to
  +0.4 V, each sampled right after the opposite input's full sample (second review, case 1), and
  -0.45 V, +0.45 V and -0.49 V; each error after subtracting its own run's zero-input code.
- power: the channel converting at the corner, supply currents averaged over whole conversions.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import channel as ch  # noqa: E402
from gen_ramp import N_D, N_F  # noqa: E402  the servo's trim: IRAMP = I_REF * (N_F + code) / N_D

TRIM_VDD, TRIM_TEMP = 1.8, 27
TRIM_HALF = 32          # +-32-code windows for the two trim conversions (review R3)
# the span of two codes that the trim task aims at (tb/channel_seq.sv): the ideal 921.6 (the codes'
# span reads about one code longer than the located one: review R27, docs/notes.md)
TRIM_TARGET = 921.6
HALF = 12               # +-12-code windows for the other conversions (architecture: at least +-12)
TAIL = 4                # codes run after a hit (the least that lets the logic move the next input)
# the gain bench's line through the top-plate differences spans both sides of the crossing: of the
# 8 codes run after the hit, the last 3 are read after the input has moved on (channel.held_reads)
GAIN_TAIL = 8
# make trim-mismatch: under mismatch the comparator's offset (sigma about 2.7 LSB) puts the located
# crossing up to about 11 codes after the hit, and the line through the differences read before
# the input moves (12 codes past the hit) must reach it (a tail of 4 left a sample's crossing 5
# codes after its window); 15 is the most a word holds
MISMATCH_TAIL = 15
EIGHT = [-0.4, 0.4, -0.3, 0.3, -0.2, 0.2, -0.1, 0.1]
# the convert bench's three runs, each led by the zero input
CONVERT_RUNS = ([0.0, -0.4, 0.4, -0.3, 0.3], [0.0, -0.2, 0.2, -0.1, 0.1], [0.0, -0.45, 0.45, -0.49])
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|could not find a valid modelname|cannot open", re.M)
# ngspice prints this line when a `stop when` condition halts the run, as well as when a run fails
# to converge: it is an error unless it follows the stop line directly.
NO_CONVERGENCE = re.compile(r"^doAnalyses: Too many iterations without convergence", re.M)
STOPPED = re.compile(r"condition met: stop\s+when v\(fin_o\) > 0\.5\s*$")


def log_error(out):
    """The first error line of an ngspice log, or None."""
    bad = ERRORS.search(out)
    if bad:
        return bad[0]
    for match in NO_CONVERGENCE.finditer(out):
        before = [line for line in out[:match.start()].splitlines() if line.strip()]
        if not before or not STOPPED.search(before[-1]):
            return match[0]
    return None


def ideal_code(vin):
    return 512 + vin / ch.LSB


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ch.ChannelError(f"{name} is not set: run this bench through signoff")
    return value


def header_at(vdd, temp, folder):
    """The corner's header with another supply and temperature (the trim conditions)."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    if not re.search(r"(?m)^\.temp ", text) or not re.search(r"(?m)^\.param vdd=", text):
        raise ch.ChannelError("the signoff header has no .temp or no .param vdd line")
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    path = folder / "header_trim.spice"
    path.write_text(text)
    return path


def start(name, text, folder, sequence):
    """Start one deck in its own folder; finish() waits for it."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "sequence.hex").write_text(sequence)
    (run / "run.sp").write_text(text)
    log = open(run / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return name, run, process, log


def finish(started):
    """Wait for a deck that start() began; fail on any ngspice error. Prints its CPU time (the
    sign-off's `make times` adds these up where runs go side by side)."""
    name, run, process, log = started
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    log.close()
    out = (run / "run.log").read_text(errors="replace")
    print(f"# {name}: ngspice took {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    bad = log_error(out)
    if code != 0 or bad:
        raise ch.ChannelError(f"ngspice failed in {run}: " + (bad or f"exit {code}"))
    return run, out


def simulate(name, text, folder, sequence):
    """Run one deck in its own folder; fail on any ngspice error."""
    return finish(start(name, text, folder, sequence))


def conversions(inputs, half, tail):
    """One conversion of each input, in a window of +-`half` codes about its ideal code, ended
    `tail` codes after its hit (0: run to its end)."""
    return [ch.Conversion(v, *ch.window_for(ideal_code(v), half), tail) for v in inputs]


def trim_conversions(tail=TAIL):
    """The trim task's two conversions, -0.45 V and +0.45 V, in +-32-code windows."""
    return conversions((-0.45, 0.45), TRIM_HALF, tail)


def trim(folder, located=False):
    """The trim task at 1.8 V, 27 C: prints and returns the trim code. With `located`, also the
    located span at code 32 (from the top-plate differences, as the gain bench reads it)."""
    convs = trim_conversions(MISMATCH_TAIL if located else TAIL)
    text = ch.deck(header_at(TRIM_VDD, TRIM_TEMP, folder), env("SIGNOFF_NETLIST"), convs,
                   extra_control=save_tops() if located else "")
    run, out = simulate("trim", text, folder, ch.sequence_hex(convs, None))
    _, runs, found = ch.read_log(out, convs)
    if found is None:
        raise ch.ChannelError("the trim task printed no TRIM record")
    print(f"trim_code = {found['code']}")
    print(f"trim_span = {found['span']}")
    if found["miss"]:
        raise ch.ChannelError(f"trim miss ({found['why']}): codes {found['lo']} and {found['hi']}, "
                              f"formula code {found['code']}")
    if located:
        cross = located_crossings(run, convs, runs)
        return found["code"], found["span"], cross[1] - cross[0]
    return found["code"]


def trim_split(code_span, located_span, code):
    """Review R27: what the trim leaves of the gain error, in %, split by cause, from the trim run at
    code 32 (its span S from two codes, and the same span L located from the top-plate differences)
    and the code c that the trim found, which aims S at TRIM_TARGET (921.6):
      quant_pct      the two codes' span against the located one: L * TRIM_TARGET / (S * 921.6) - 1
      round_pct      the formula's rounding: (N_F + c_S)/(N_F + c) - 1, c_S the unrounded code,
                     N_F + c_S = N_D * S / TRIM_TARGET
      predicted_pct  what ideal trim steps leave: L * N_D / ((N_F + c) * 921.6) - 1 (the product)
    The measured error after the trim, less predicted_pct, is what the trim's step at that code (the
    servo's mismatch) and the runs' own differences add."""
    if code_span <= 0 or located_span <= 0:
        raise ch.ChannelError(f"a span must be positive (codes {code_span}, located {located_span})")
    ideal = 0.9 / ch.LSB
    unrounded = N_D * code_span / TRIM_TARGET - N_F    # c_S: N_F + c_S = N_D * S / TRIM_TARGET
    return {"quant_pct": 100.0 * (located_span * TRIM_TARGET / (code_span * ideal) - 1.0),
            "round_pct": 100.0 * ((N_F + unrounded) / (N_F + code) - 1.0),
            "predicted_pct": 100.0 * (located_span * N_D / ((N_F + code) * ideal) - 1.0)}


def save_tops():
    return f"wrdata tops.dat v({ch.TOP_N}) v({ch.TOP_P}) v(ramp_p) v(ramp_n) v(ts_a)"


def diffs_at_strobes(run, convs, runs):
    data = ch.read_columns(run / "tops.dat", ["time", f"v({ch.TOP_N})", f"v({ch.TOP_P})"])
    t, n, p = data["time"], data[f"v({ch.TOP_N})"], data[f"v({ch.TOP_P})"]
    reads = {}
    for k, code, when in ch.held_reads(convs, runs):
        reads.setdefault(k, []).append((code, ch.value_at(t, n, when) - ch.value_at(t, p, when)))
    return reads


def located_crossings(run, convs, runs):
    """Each conversion's located crossing from the top-plate differences read before its counted
    strobes (only codes after the blanked three carry settled, counted readings; review R11), and
    only before the logic moves the input on (benches/channel.py, held_reads)."""
    reads = diffs_at_strobes(run, convs, runs)
    cross = []
    for k, conv in enumerate(convs):
        pairs = [(c, d) for c, d in reads[k] if c >= conv.preset + 3]
        cross.append(ch.crossing_code([c for c, _ in pairs], [d for _, d in pairs])[0])
    return cross


def held_run(folder, name, inputs, code, tail):
    """Convert `inputs` with the trim held at `code`, each in a +-12-code window ended `tail` codes
    after its hit; returns the conversions, their (code, hit) and, for each, the located crossing
    from the top-plate differences read before its counted strobes (review R11)."""
    convs = conversions(inputs, HALF, tail)
    text = ch.deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), convs, trim_code=code, extra_control=save_tops())
    run, out = simulate(name, text, folder, ch.sequence_hex(convs, code))
    codes, runs, _ = ch.read_log(out, convs)
    return convs, codes, located_crossings(run, convs, runs)


def gain(folder):
    code = trim(folder)
    _, codes, cross = held_run(folder, "gain", [-0.45, 0.45], code, GAIN_TAIL)
    print(f"crossing_lo = {cross[0]:.3f}")
    print(f"crossing_hi = {cross[1]:.3f}")
    print(f"code_lo = {codes[0][0]}")
    print(f"code_hi = {codes[1][0]}")
    print(f"error_pct = {ch.gain_error_pct(cross[0], cross[1], -0.45, 0.45):.4f}")


def trim_mismatch(folder):
    """Outside CI (make trim-mismatch): on one mismatch sample at the corner, the trim, then 0 and
    +-0.45 V with it held: the trim code, the gain error from located crossings, the +-0.45 V
    errors after subtracting the zero-input code, and the gain error's split by cause (review R27:
    trim_split; step_pct is the measured error less what ideal trim steps leave)."""
    code, code_span, located_span = trim(folder, located=True)
    inputs = [0.0, -0.45, 0.45]
    _, codes, cross = held_run(folder, "held", inputs, code, MISMATCH_TAIL)
    errors = ch.input_errors(inputs, [c for c, _ in codes])
    for v, (c, _) in zip(inputs, codes):
        print(f"code_{'m' if v < 0 else 'p'}{abs(v) * 1000:04.0f} = {c}")
    error = ch.gain_error_pct(cross[1], cross[2], -0.45, 0.45)
    split = trim_split(code_span, located_span, code)
    print(f"error_pct = {error:.4f}")
    print(f"fs_error_lsb = {ch.worst(errors, [-0.45, 0.45]):.3f}")
    print(f"span_located_32 = {located_span:.3f}")
    for name, value in split.items():
        print(f"{name} = {value:.4f}")
    print(f"step_pct = {error - split['predicted_pct']:.4f}")


def full_length(folder):
    """Outside CI (make full-length): +0.1 V converted in a full-length conversion (codes 0 to
    1022, 1026 clocks) and then in a +-12-code preset window, trim code 32; the two codes must agree
    within 1 LSB (architecture: the preset window stands for the full ramp)."""
    vin = 0.1
    convs = [ch.Conversion(vin, 0, ch.LAST_CODE + 1), ch.Conversion(vin, *ch.window_for(ideal_code(vin), HALF))]
    text = ch.deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), convs, trim_code=32)
    _, out = simulate("full_length", text, folder, ch.sequence_hex(convs, 32))
    codes, _, _ = ch.read_log(out, convs)
    for (c, hit), name in zip(codes, ("full", "preset")):
        if not hit:
            raise ch.ChannelError(f"the {name} conversion of {vin} V had no hit")
        print(f"code_{name} = {c}")
    print(f"full_minus_preset = {codes[0][0] - codes[1][0]}")


def convert(folder):
    code = trim(folder)
    started, runs = [], []
    for k, inputs in enumerate(CONVERT_RUNS):
        convs = conversions(inputs, HALF, TAIL)
        text = ch.deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), convs, trim_code=code, extra_control=save_tops())
        started.append(start(f"convert{k}", text, folder, ch.sequence_hex(convs, code)))
        runs.append((inputs, convs))
    done = [finish(s) for s in started]
    errors, codes, zeros = {}, {}, []
    for (inputs, convs), (run, out) in zip(runs, done):
        found, ran, _ = ch.read_log(out, convs)
        for conv, (c, hit) in zip(convs, found):
            if not hit or c == conv.preset + 3:
                raise ch.ChannelError(f"conversion of {conv.vin:+.3f} V read {'no hit' if not hit else 'its window edge'} "
                                      f"(window {conv.preset}+{conv.window}): a conversion miss")
        errors.update(ch.input_errors(inputs, [c for c, _ in found]))
        zero = found[inputs.index(0.0)][0]
        zeros.append(zero)
        codes.update({v: c - zero for v, (c, _) in zip(inputs, found) if v != 0.0})
        if -0.45 in inputs:
            sampled = sampled_ramp(run, inputs, convs, ran)
    for k, zero in enumerate(zeros):
        print(f"code_zero_run{k} = {zero}")
    for v in sorted(codes):
        print(f"code_{'m' if v < 0 else 'p'}{abs(v) * 1000:04.0f} = {codes[v]}")
    print(f"error_lsb = {ch.worst(errors, EIGHT):.3f}")
    print(f"fs_error_lsb = {ch.worst(errors, [-0.45, 0.45]):.3f}")
    print(f"polarity_p0100 = {codes[0.1]}")
    print(f"polarity_m0100 = {codes[-0.1]}")
    # -0.49 V: 512 - 501.76 = code 10.24 about the zero code; its error in LSB (review R2)
    print(f"m0490_error_lsb = {errors[-0.49]:.3f}")
    print(f"ts_edge_ramp_error_lsb = {sampled[1]:.3f}")
    print(f"sampled_ramp_error_lsb = {sampled[0]:.4f}")


def sampled_ramp(run, inputs, convs, ran):
    """Review R5, the sampled-ramp error: the ramp lines' differential 1 ns before TS falls at the
    columns (TS through vdd/2), when the sample is taken, for the +-0.45 V conversions, against the
    same in the run's zero-input conversion, whose top plates start from the operating point at
    equal voltages and so kick the lines' difference by nothing: its line levels are the settled
    code-512 levels. In LSB at the comparator. Returns it and the same at the TS edge itself, where
    the 64 columns' switches start to open (printed, not judged)."""
    data = ch.read_columns(run / "tops.dat", ["time", "v(ramp_p)", "v(ramp_n)", "v(ts_a)"])
    t = data["time"]
    starts, _ = ch.starts(convs, ran)
    half = float(env("SIGNOFF_VDD")) / 2
    lines = ("v(ramp_p)", "v(ramp_n)")

    def lines_at(k, before):
        t_ts = ch.falling_crossing(t, data["v(ts_a)"], half, starts[k])
        if not starts[k] + 120e-9 < t_ts < starts[k] + 135e-9:
            raise ch.ChannelError(f"TS fell {t_ts - starts[k]:.3e} s after clock 0, not near 125 ns")
        return [ch.value_at(t, data[n], t_ts - before) for n in lines]

    zero = inputs.index(0.0)
    found, edge = [], []
    for v in (-0.45, 0.45):
        k = inputs.index(v)
        found.append(ch.sampled_ramp_error_lsb(lines_at(k, 1e-9), lines_at(zero, 1e-9)))
        edge.append(ch.sampled_ramp_error_lsb(lines_at(k, 0.0), lines_at(zero, 0.0)))
    return max(found), max(edge)


def power(folder):
    convs = conversions((0.0, 0.25), HALF, 0)
    starts, end = ch.starts(convs)
    extra = (f"meas tran iddr avg i(vddr) from={starts[0]:.4e} to={end:.4e}\n"
             f"meas tran iddc avg i(vddc) from={starts[0]:.4e} to={end:.4e}\n"
             "echo \"POWER iddr=$&iddr iddc=$&iddc\"")
    text = ch.deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), convs, trim_code=32, extra_control=extra)
    _, out = simulate("power", text, folder, ch.sequence_hex(convs, 32))
    ch.read_log(out, convs)      # fixed windows (no tail): the averages span whole conversions
    match = re.search(r"^POWER iddr=(\S+) iddc=(\S+)\s*$", out, re.M)
    if not match:
        raise ch.ChannelError("no POWER line: a supply current was not measured")
    vdd = float(env("SIGNOFF_VDD"))
    iddr, iddc = float(match[1]), float(match[2])
    # ngspice's source current is negative when the source delivers power
    if iddr >= 0 or iddc >= 0:
        raise ch.ChannelError(f"a supply delivers no current (iddr {iddr}, iddc {iddc})")
    print(f"ramp_mw = {-iddr * vdd * 1e3:.4f}")
    print(f"column_uw = {-iddc * vdd * 1e6:.3f}")


def demo(folder):
    """One conversion of DEMO_VIN at typical, trim code 32, in a window about its ideal code."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import demo_input
    vin, note = demo_input.check(os.environ.get("DEMO_VIN", "0.1"))
    if note:
        print(f"# {note}")
    expected = min(max(ideal_code(vin), 0.0), float(ch.LAST_CODE))
    conv = ch.Conversion(vin, *ch.window_for(expected, HALF), TAIL)
    text = ch.deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), [conv], trim_code=32)
    _, out = simulate("demo", text, folder, ch.sequence_hex([conv], 32))
    (code, hit), = ch.read_log(out, [conv])[0]
    print(f"# input {vin:+.4f} V differential; ideal code {ideal_code(vin):.1f} (512 + vin/LSB, before offset)")
    print(f"code = {code}")
    print(f"hit = {int(hit)}")


def main(argv):
    modes = {"gain": gain, "convert": convert, "power": power, "demo": demo,
             "trim_mismatch": trim_mismatch, "full_length": full_length}
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: {argv[0]} {'|'.join(modes)}", file=sys.stderr)
        return 2
    try:
        modes[argv[1]](Path(env("SIGNOFF_DIR")))
    except ch.ChannelError as error:
        print(f"convert.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
