"""The whole channel in ngspice: decks, schedules and the readings taken from them.

Used by the command benches (benches/convert.py: trim, gain, convert, power). A deck holds the
channel (spice/channel.sp: ramp generator and one column, all transistors), the lumped load of the
other 63 columns (spice/column_load.sp), the logic (adc_ctrl and code_latch through d_cosim, built
by `make logic`), and the bench: supplies, 10 uA bias currents, VREF and VCM through source
impedances, a 20 MHz clock with 1 ns edges through 50 ohm, and the accumulator model (5 kohm and
0.5 pF a side; the lumped columns have their own, 63 times stronger).

Timing (architecture, timing of one conversion): the logic is held in reset for the first 230 ns
(its outputs, and so the DAC, reach code 512 at the first clock edge, 0.5 ns, and the ramps settle
from the operating point); the first rising clock edge after reset (250 ns) starts clock 0 of
conversion 0; conversion i takes 3 + R_i clocks, R_i the codes it ran (its window W_i, or fewer
where a tail ends it after the hit); TS is high from clock 0 rising to clock 2 falling (125 ns of
tracking, review R21); the DAC sets code n of its window at clock 3 + n and the latch strobes 25 ns
later. The DAC never reaches code 1023 (a conversion with no high decision reads 1023): a window
ends at code 1022 at most, and a full-length conversion runs 1023 codes (1026 clocks). The logic
moves the input to conversion i's three clocks (150 ns) before its clock 0, while conversion i - 1
still reads its last three codes. From then on conversion i - 1's held sample follows the input
through the open S1/S2, so only the readings taken before the input moves are of its sample
(held_reads). The logic raises fin after the last result: the run stops there, so a bench pays
only for the clocks it reads (review R13).
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build/logic/channel_seq"      # made by `make logic`
PERIOD = 50e-9
FIRST_EDGE = 250e-9                           # clock 0 of the first conversion
RESET_END = FIRST_EDGE - 20e-9                # reset is released between two rising edges
LSB = 1.0 / 1024                              # differential, at the comparator
VCM = 0.8
SAMPLE_CLOCKS = 3                             # clocks 0 to 2: TS high from clock 0 rising to clock 2 falling
LAST_CODE = 1022                              # the highest code on the DAC (1023 reads "no hit")
STROBE = 25e-9                                # the latch strobes this long after a code step
READ_BEFORE_STROBE = 1e-9                     # the top plates are read just before the strobe

# d_cosim output order (see tb/channel_seq.sv): oc, o0, o1, o2, o3, each MSB first.
OUT_NODES = (["fin"] + [f"sel{k}" for k in range(5, -1, -1)] + ["ts", "hrst"] + [f"trim{k}" for k in range(5, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)]
             + [f"t{k}" for lo, hi in ((0, 31), (32, 63), (64, 95), (96, 126)) for k in range(hi, lo - 1, -1)])
TOP_N = "xch.xcol.topn"                       # the top plates, as column.sp names them
TOP_P = "xch.xcol.topp"


class ChannelError(Exception):
    """A run or a reading that can't be trusted: the bench must fail."""


@dataclass
class Conversion:
    vin: float        # differential input, V
    preset: int       # first code of the window
    window: int       # codes in the window, the three blanked ones included
    tail: int = 0     # 0: run the whole window; 4 to 15: end it this many codes after the hit


def window_for(expected, half):
    """The window around an expected code: it starts `half` counted codes before it (plus the three
    blanked ones) and ends `half` codes after it, kept inside 0..1022."""
    if half < 7:
        raise ChannelError("a window starts at least 7 codes before the expected crossing")
    first = int(math.floor(expected)) - half
    preset = max(0, first - 3)
    last = min(LAST_CODE, int(math.ceil(expected)) + half)
    return preset, last - preset + 1


def starts(conversions, runs=None):
    """Clock-0 time of each conversion, and the end of the last one. `runs`, the codes that each
    conversion ran (read_log), stand for the windows where given."""
    runs = runs or [conv.window for conv in conversions]
    if len(runs) != len(conversions) or any(not 1 <= r <= c.window for r, c in zip(runs, conversions)):
        raise ChannelError(f"runs {runs} do not fit the windows")
    times, t = [], FIRST_EDGE
    for run in runs:
        times.append(t)
        t += (SAMPLE_CLOCKS + run) * PERIOD
    return times, t


def strobe_reads(conversions, runs=None):
    """(conversion index, code, time) at which each code that ran has its top-plate difference read."""
    runs = runs or [conv.window for conv in conversions]
    times, _ = starts(conversions, runs)
    return [(i, conv.preset + n, t0 + (SAMPLE_CLOCKS + n) * PERIOD + STROBE - READ_BEFORE_STROBE)
            for i, (conv, t0, run) in enumerate(zip(conversions, times, runs)) for n in range(run)]


def input_moves(conversions, runs=None):
    """The time at which the logic moves the input on from each conversion, None for the last (its
    input stays): the rising edge that starts clock R of the conversion (R the codes it ran), three
    clocks before the next clock 0, but never before clock 4, after TS has fallen
    (tb/channel_seq.sv, input selection)."""
    runs = runs or [conv.window for conv in conversions]
    times, _ = starts(conversions, runs)
    return [t0 + max(4, run) * PERIOD if i + 1 < len(conversions) else None
            for i, (t0, run) in enumerate(zip(times, runs))]


def held_reads(conversions, runs=None):
    """strobe_reads less those taken once the logic has moved the input on (input_moves): from
    then on the held sample follows the new input through the open S1/S2, and the difference read
    is no longer the conversion's own."""
    moves = input_moves(conversions, runs)
    return [(k, code, when) for k, code, when in strobe_reads(conversions, runs)
            if moves[k] is None or when < moves[k]]


def sequence_hex(conversions, trim_code=None):
    """The words of sequence.hex: trim search (None) or a held trim code, then each window."""
    if trim_code is not None and not 0 <= trim_code <= 63:
        raise ChannelError(f"trim code {trim_code} is outside 0 to 63")
    words = [0x40 if trim_code is None else trim_code]
    for conv in conversions:
        if not (0 <= conv.preset <= LAST_CODE and 1 <= conv.window <= LAST_CODE + 1
                and conv.preset + conv.window <= LAST_CODE + 1):
            raise ChannelError(f"window {conv.preset}+{conv.window} leaves the code range")
        # a tail under 4 would end the window before the logic has moved the next input
        if conv.tail not in (0, *range(4, 16)):
            raise ChannelError(f"tail {conv.tail}: 0, or 4 to 15")
        words.append(conv.tail << 20 | conv.preset << 10 | conv.window)
    if len(words) > 63:
        raise ChannelError("at most 62 conversions in one run")
    return "".join(f"{word:06x}\n" for word in words + [0])


def input_source(name, node, conversions, sign):
    """The accumulator's output for one side: VCM + sign * vin/2 of the conversion that the logic's
    sel selects. sel's bits come from one output bridge with equal edges, so their weighted sum moves
    linearly from k to k + 1 over the bridge's 0.5 ns edge, and so does the output."""
    s = " + ".join(f"{1 << k}*v(sel{k}_o)" for k in range(6))
    table = ", ".join(f"{k}, {VCM + sign * conv.vin / 2:.6f}" for k, conv in enumerate(conversions))
    if len(conversions) == 1:
        return f"v{name[1:]} {node} 0 dc {VCM + sign * conversions[0].vin / 2:.6f}"
    return f"{name} {node} 0 v=pwl(({s})/{{vdd}}, {table})"


def deck(header, netlist, conversions, trim_code=None, stop=None, extra_control="", vdd="{vdd}"):
    """A transient deck of the running channel. `header` and `netlist` are paths to include. The
    run ends where the logic raises fin, after the last result; `stop` (default: every window run
    to its end) only bounds it."""
    _, end = starts(conversions)
    # the logic prints a result one clock after the edge that reads the window's last decision
    stop = stop or end + PERIOD + 10e-9
    dout = " ".join("d_" + n for n in OUT_NODES)
    held = 32 if trim_code is None else trim_code
    trim_sources = "\n".join(f"rtrim{k} trim{k}_s {'vddr' if held >> k & 1 else '0'} 1k" for k in range(6))
    return f"""* skydualramp channel transient (written by benches/channel.py)
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/ramp_gen.sp"
.include "{ROOT}/spice/channel.sp"
.include "{ROOT}/spice/column_load.sp"
* supplies: the ramp generator, the column, the lumped columns' switch drivers
vddr vddr 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
* bench bias currents, 10 uA into each block's IB pin
iib_srv vddr ib_srv 10u
iib_bufp vddr ib_bufp 10u
iib_bufn vddr ib_bufn 10u
iib_col vddc ib_col 10u
* references through source impedances
vvref vref_s 0 0.5
rvref vref_s vref 1k
vvcm vcm_s 0 {VCM}
rvcm vcm_s vcm 50
cvcm vcm 0 10p
* clock: 20 MHz, 1 ns edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
vrstn rstn 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 1e-9:.4e} {vdd})
* the accumulator model: 5 kohm and 0.5 pF a side
{input_source("bvip", "vip_s", conversions, +1)}
rvip vip_s vip 5k
cvip vip 0 0.5p
{input_source("bvin", "vin_s", conversions, -1)}
rvin vin_s vin 5k
cvin vin 0 0.5p
* the other 63 columns' accumulators: the same input, 63 in parallel
rvip63 vip_s vip63 {5e3 / 63:.3f}
cvip63 vip63 0 {63 * 0.5}p
rvin63 vin_s vin63 {5e3 / 63:.3f}
cvin63 vin63 0 {63 * 0.5}p
* the trim code: a static register in the product, held for the whole run, here from DC levels
* through 1 kohm (the logic's own trim outputs, which show the trim task's result, drive nothing)
{trim_sources}
xch vddr vddc 0 ib_srv ib_bufp ib_bufn ib_col vref vcm vip vin
+ trim0_s trim1_s trim2_s trim3_s trim4_s trim5_s
+ {" ".join(f"t{k}_a" for k in range(127))}
+ b0_a b1_a b2_a ts_a clk hrst_a comp ramp_p ramp_n channel
xload vddl 0 vip63 vin63 ramp_p ramp_n ts_a column_load
* the logic: adc_ctrl and code_latch (with the bench's sequence) through d_cosim.
* Stated edges: input bridges switch at vdd/2 after 0.1 ns; the logic's outputs follow 0.3 ns
* after an input (a standard cell's clock-to-output); output bridges have 0.5 ns edges and drive
* through 1 kohm, standing for a standard cell's drive.
abrin [clk rstn comp] [d_clk d_rstn d_comp] bridge_in
.model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=0.1n fall_delay=0.1n)
alogic [d_rstn d_clk d_comp] [{dout}] logic
.model logic d_cosim simulation="{LOGIC}" delay=0.3n
abrout [{dout}] [{" ".join(n + "_o" for n in OUT_NODES)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n)
{chr(10).join(f"rdrv_{n} {n}_o {n}_a 1k" for n in OUT_NODES)}
{chr(10).join(f"cload_trim{k} trim{k}_a 0 1f" for k in range(6))}
* steps of at most 5 ns between events (the edges and decisions set their own)
.tran 1n {stop:.4e} 0 5n
.option klu
.control
set wr_singlescale
set wr_vecnames
stop when v(fin_o) > 0.5
run
{extra_control}
.endc
.end
"""


SEQ = re.compile(r"^SEQ conv=(\d+) preset=(\d+) window=(\d+) run=(\d+) code=(\d+) hit=([01])\s*$")
TRIM = re.compile(r"^TRIM lo=(\d+) hi=(\d+) span=(-?\d+) code=(-?\d+) miss=([01]) why=\s*(\S+)\s*$")


def read_log(text, conversions):
    """The conversion results and the trim record that the logic printed: ([(code, hit)], [run],
    trim). Fails on a missing, repeated, garbled or out-of-order record, one whose window is not the
    one asked for, or one that ran more codes than its window or cut a window that had no tail."""
    codes, runs, trim = {}, {}, None
    for line in text.splitlines():
        line = line.strip()
        if "SEQ" in line:
            line = line[line.index("SEQ"):]
            match = SEQ.match(line)
            if not match:
                raise ChannelError(f"garbled conversion record: {line!r}")
            k, preset, window, run, code, hit = map(int, match.groups())
            if k in codes:
                if (codes[k], runs[k]) == ((code, bool(hit)), run):
                    continue          # ngspice may print a line twice; the same record is fine
                raise ChannelError(f"conversion {k} reported twice with different codes")
            if k >= len(conversions) or (preset, window) != (conversions[k].preset, conversions[k].window):
                raise ChannelError(f"conversion {k} ran a window that was not asked for: {line!r}")
            if not 1 <= run <= window or (run < window and not conversions[k].tail):
                raise ChannelError(f"conversion {k} ran {run} codes of a {window}-code window: {line!r}")
            codes[k], runs[k] = (code, bool(hit)), run
        elif "TRIM" in line and "lo=" in line:
            line = line[line.index("TRIM"):]
            match = TRIM.match(line)
            if not match:
                raise ChannelError(f"garbled trim record: {line!r}")
            lo, hi, span, code, miss = map(int, match.groups()[:5])
            trim = {"lo": lo, "hi": hi, "span": span, "code": code, "miss": bool(miss), "why": match[6]}
    missing = [k for k in range(len(conversions)) if k not in codes]
    if missing:
        raise ChannelError(f"no result for conversion(s) {missing}")
    n = range(len(conversions))
    return [codes[k] for k in n], [runs[k] for k in n], trim


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header line of names, then
    rows of numbers. Returns {name: [values]} for the names asked, time included."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no data file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or any(name not in header for name in names):
        raise ChannelError(f"{path} has no column(s) {[n for n in names if n not in header]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise ChannelError(f"{path}:{number}: {len(words)} values for {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ChannelError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ChannelError(f"{path} has fewer than two rows")
    return {name: [row[header.index(name)] for row in rows] for name in names}


def value_at(times, values, t):
    """Linear interpolation of a sampled waveform at time t, which must lie inside it."""
    if not times or t < times[0] or t > times[-1]:
        raise ChannelError(f"time {t:.4e} lies outside the run")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def falling_crossing(times, values, level, after):
    """The first time after `after` at which a sampled waveform falls through `level` (linear
    interpolation between the samples that straddle it)."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        if values[i - 1] >= level > values[i]:
            t0, t1, v0, v1 = times[i - 1], times[i], values[i - 1], values[i]
            return t0 + (t1 - t0) * (v0 - level) / (v0 - v1)
    raise ChannelError(f"no fall through {level:g} after {after:.4e}")


def crossing_code(codes, diffs):
    """The fractional code at which the top-plate difference crosses zero, from a least-squares
    line through (code, difference) over one window: the located transition in the analog domain,
    free of the code's quantization (review R11). Needs the difference to rise with the code."""
    if len(codes) != len(diffs) or len(codes) < 4:
        raise ChannelError("a crossing needs at least four codes with one difference each")
    n = len(codes)
    mc, md = sum(codes) / n, sum(diffs) / n
    sxx = sum((c - mc) ** 2 for c in codes)
    sxy = sum((c - mc) * (d - md) for c, d in zip(codes, diffs))
    if sxx == 0:
        raise ChannelError("a crossing needs more than one code")
    slope = sxy / sxx
    if not slope > 0:
        raise ChannelError(f"the top-plate difference does not rise with the code (slope {slope:.3e})")
    crossing = mc - md / slope
    if not min(codes) <= crossing <= max(codes):
        raise ChannelError(f"the crossing {crossing:.2f} lies outside the window {min(codes)}..{max(codes)}")
    return crossing, slope


def gain_error_pct(code_lo, code_hi, vin_lo, vin_hi):
    """Gain error of the conversion, in %: the codes per volt between two located transitions
    against the ideal 1024 codes per volt. Positive when the ramps step too little."""
    if vin_hi <= vin_lo:
        raise ChannelError("the inputs must be given low first")
    return 100.0 * ((code_hi - code_lo) / ((vin_hi - vin_lo) / LSB) - 1.0)


def input_errors(inputs, codes):
    """Error of each conversion in LSB after subtracting the zero-input code: (code - zero) - vin/LSB.
    `inputs` must hold 0.0 once; `codes` are the codes in the same order."""
    if len(inputs) != len(codes):
        raise ChannelError("one code for each input")
    if inputs.count(0.0) != 1:
        raise ChannelError("the inputs must hold the zero input once")
    zero = codes[inputs.index(0.0)]
    return {vin: (code - zero) - vin / LSB for vin, code in zip(inputs, codes)}


def worst(errors, inputs):
    """The largest magnitude of the errors of the given inputs."""
    if not inputs:
        raise ChannelError("no inputs to judge")
    return max(abs(errors[vin]) for vin in inputs)


def sampled_ramp_error_lsb(at_ts, settled):
    """Review R5: each ramp line when the sample is taken against its settled value, (P, N) pairs in volts;
    the differential error that the top plates sample, in LSB at the comparator: TOPN rides RAMP_P
    and TOPP rides RAMP_N, so the difference moves by e_P - e_N (times a, about 1), and one code
    moves the lines' difference by one LSB."""
    if len(at_ts) != 2 or len(settled) != 2:
        raise ChannelError("two lines, P and N")
    return abs((at_ts[0] - settled[0]) - (at_ts[1] - settled[1])) / LSB
