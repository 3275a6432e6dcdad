"""Tests of the channel benches' own measurement code (benches/channel.py)."""
from pathlib import Path

import pytest

import channel as ch
import convert

CASES = Path(__file__).parent / "cases/channel"


def test_window_starts_before_the_crossing_with_blanking():
    preset, window = ch.window_for(100.4, 12)
    assert preset == 100 - 12 - 3          # 12 counted codes before, 3 blanked
    assert preset + window - 1 == 101 + 12
    with pytest.raises(ch.ChannelError):
        ch.window_for(100, 6)


def test_window_kept_inside_the_code_range():
    assert ch.window_for(1022, 14) == (1005, 18)     # the DAC's last code is 1022
    assert ch.window_for(1023, 14) == (1006, 17)
    assert ch.window_for(0, 14) == (0, 15)


def test_schedule_and_strobe_times():
    convs = [ch.Conversion(0.0, 10, 5), ch.Conversion(0.1, 20, 4)]
    times, end = ch.starts(convs)
    # three sampling clocks (TS high from clock 0 rising to clock 2 falling), then the window
    assert times == pytest.approx([250e-9, 250e-9 + 8 * 50e-9])
    assert end == pytest.approx(250e-9 + 15 * 50e-9)
    reads = ch.strobe_reads(convs)
    # code 10 is set at clock 3 (400 ns) and read 1 ns before its strobe 25 ns later
    assert reads[0] == (0, 10, pytest.approx(424e-9))
    assert reads[5][:2] == (1, 20)
    assert reads[5][2] == pytest.approx(times[1] + 150e-9 + 24e-9)


def test_schedule_follows_the_codes_run():
    # the first window ended after 3 of its 5 codes: the second starts two clocks sooner
    convs = [ch.Conversion(0.0, 10, 5, 4), ch.Conversion(0.1, 20, 4)]
    times, end = ch.starts(convs, [3, 4])
    assert times == pytest.approx([250e-9, 250e-9 + 6 * 50e-9])
    assert end == pytest.approx(250e-9 + 13 * 50e-9)
    reads = ch.strobe_reads(convs, [3, 4])
    assert [r[:2] for r in reads[:4]] == [(0, 10), (0, 11), (0, 12), (1, 20)]
    assert reads[3][2] == pytest.approx(times[1] + 150e-9 + 24e-9)
    with pytest.raises(ch.ChannelError):      # more codes than the window holds
        ch.starts(convs, [6, 4])
    with pytest.raises(ch.ChannelError):      # one run for each conversion
        ch.starts(convs, [3])


def test_input_moves_three_clocks_before_the_next_clock_0():
    convs = [ch.Conversion(0.0, 10, 8), ch.Conversion(0.1, 20, 5)]
    times, _ = ch.starts(convs)
    moves = ch.input_moves(convs)
    assert moves[0] == pytest.approx(times[1] - 3 * 50e-9)
    assert moves[1] is None                   # the last conversion's input stays
    # a window of two codes: the input moves at clock 4, after TS has fallen, not at clock 2
    short = [ch.Conversion(0.0, 10, 2), ch.Conversion(0.1, 20, 5)]
    assert ch.input_moves(short)[0] == pytest.approx(ch.starts(short)[0][0] + 4 * 50e-9)
    # the same with a window cut short after its hit (runs as read from the log)
    assert ch.input_moves(convs, [6, 5])[0] == pytest.approx(times[0] + 6 * 50e-9)


def test_held_reads_leave_out_the_codes_read_after_the_input_moved():
    convs = [ch.Conversion(0.0, 10, 8), ch.Conversion(0.1, 20, 5)]
    held = ch.held_reads(convs)
    # codes 10 to 14 are read before the move (code 14 26 ns before it); 15, 16 and 17 after it
    assert [code for k, code, _ in held if k == 0] == [10, 11, 12, 13, 14]
    assert [code for k, code, _ in held if k == 1] == [20, 21, 22, 23, 24]
    assert ch.held_reads(convs, [6, 5])[:3] == ch.strobe_reads(convs, [6, 5])[:3]
    assert [code for k, code, _ in ch.held_reads(convs, [6, 5]) if k == 0] == [10, 11, 12]


def test_located_crossing_ignores_the_reads_after_the_input_moved(tmp_path):
    # -0.45 V then +0.45 V: the held difference rises 0.97 mV a code through zero at 48.04 and at
    # 972.3, and from the input's move on the first falls 2.8 mV a code (the held sample follows the
    # new input): only the reads before the move may enter the fitted line
    convs = [ch.Conversion(-0.45, 33, 24, 8), ch.Conversion(0.45, 957, 24, 8)]
    runs = [24, 24]
    moves = ch.input_moves(convs, runs)

    def held(k, code, when):
        diff = 0.97e-3 * (code - (48.04, 972.3)[k])
        if moves[k] is not None and when >= moves[k]:
            diff -= 2.8e-3 * (code - 53)
        return diff

    rows = []
    for k, code, when in ch.strobe_reads(convs, runs):
        diff = held(k, code, when)
        rows.append((when, 0.8 + diff / 2, 0.8 - diff / 2))
    rows = [(0.0, *rows[0][1:])] + rows + [(rows[-1][0] + 1e-9, *rows[-1][1:])]
    names = f"time v({ch.TOP_N}) v({ch.TOP_P})"
    (tmp_path / "tops.dat").write_text(" " + names + "\n" + "".join(f" {t:.9e} {n:.9f} {p:.9f}\n" for t, n, p in rows))
    cross = convert.located_crossings(tmp_path, convs, runs)
    assert cross == pytest.approx([48.04, 972.3], abs=1e-4)
    # the fit over every read would have put the first crossing late
    first = [(code, held(k, code, when)) for k, code, when in ch.strobe_reads(convs, runs) if k == 0 and code >= 36]
    assert ch.crossing_code([c for c, _ in first], [d for _, d in first])[0] > 48.3
    (tmp_path / "tops.dat").write_text(" " + names + "\n" + f" 0 0.8 0.8\n 1e-9 0.8 0.8\n")
    with pytest.raises(ch.ChannelError):      # the file ends before the reads
        convert.located_crossings(tmp_path, convs, runs)


def test_sequence_words():
    text = ch.sequence_hex([ch.Conversion(0.0, 497, 31)], trim_code=35)
    assert text.split() == ["000023", f"{497 << 10 | 31:06x}", "000000"]
    text = ch.sequence_hex([ch.Conversion(0.0, 497, 31, 4)], trim_code=35)
    assert text.split()[1] == f"{4 << 20 | 497 << 10 | 31:06x}" == "47c41f"
    assert ch.sequence_hex([ch.Conversion(0.0, 1, 2)], None).split()[0] == "000040"
    # a full-length conversion: codes 0 to 1022 (the DAC never reaches 1023), anywhere in the list
    assert ch.sequence_hex([ch.Conversion(0.0, 0, 1023)], 32).split()[1] == f"{1023:06x}"
    assert ch.sequence_hex([ch.Conversion(0.0, 497, 31), ch.Conversion(0.0, 0, 1023)], 32).split()[2] == "0003ff"
    for preset, window in ((0, 1024), (1, 1023), (1022, 2)):     # past code 1022
        with pytest.raises(ch.ChannelError):
            ch.sequence_hex([ch.Conversion(0.0, preset, window)], 32)
    assert ch.sequence_hex([ch.Conversion(0.0, 1022, 1)], 32).split()[1] == f"{1022 << 10 | 1:06x}"
    with pytest.raises(ch.ChannelError):
        ch.sequence_hex([ch.Conversion(0.0, 1000, 30)], 32)
    with pytest.raises(ch.ChannelError):
        ch.sequence_hex([ch.Conversion(0.0, 1, 2)], 64)
    for tail in (3, 16):                      # too short to move the next input; no room in 4 bits
        with pytest.raises(ch.ChannelError):
            ch.sequence_hex([ch.Conversion(0.0, 1, 20, tail)], 32)


def test_input_source_maps_sel_to_each_conversions_input():
    convs = [ch.Conversion(0.2, 0, 10), ch.Conversion(-0.2, 0, 10)]
    line = ch.input_source("bvip", "vip_s", convs, +1)
    assert line.startswith("bvip vip_s 0 v=pwl((1*v(sel0_o) + 2*v(sel1_o)")
    assert line.endswith("/{vdd}, 0, 0.900000, 1, 0.700000)")
    assert ch.input_source("bvin", "vin_s", convs, -1).endswith(", 0, 0.700000, 1, 0.900000)")
    assert ch.input_source("bvin", "vin_s", convs[:1], -1) == "vvin vin_s 0 dc 0.700000"


def test_read_log_known_records():
    convs = [ch.Conversion(0.0, 497, 31, 4), ch.Conversion(-0.4, 99, 31)]
    codes, runs, trim = ch.read_log((CASES / "good.log").read_text(), convs)
    assert codes == [(514, True), (105, True)]
    assert runs == [24, 31]
    assert trim == {"lo": 51, "hi": 976, "span": 925, "code": 35, "miss": False, "why": "none"}


def test_read_log_fails_on_garbled_missing_or_foreign_records():
    convs = [ch.Conversion(0.0, 497, 31, 4)]
    with pytest.raises(ch.ChannelError):
        ch.read_log((CASES / "garbled.log").read_text(), convs)
    with pytest.raises(ch.ChannelError):
        ch.read_log("", convs)
    with pytest.raises(ch.ChannelError):   # a window that was not asked for
        ch.read_log((CASES / "good.log").read_text(), [ch.Conversion(0.0, 496, 31, 4), ch.Conversion(0, 99, 31)])
    with pytest.raises(ch.ChannelError):   # a window cut short that had no tail
        ch.read_log((CASES / "good.log").read_text(), [ch.Conversion(0.0, 497, 31), ch.Conversion(0, 99, 31)])
    with pytest.raises(ch.ChannelError):   # more codes run than the window holds
        ch.read_log("SEQ conv=0 preset=497 window=31 run=32 code=514 hit=1\n", convs)
    full = [ch.Conversion(0.1, 0, 1023)]
    assert ch.read_log("SEQ conv=0 preset=0 window=1023 run=1023 code=615 hit=1\n", full)[:2] == ([(615, True)], [1023])
    with pytest.raises(ch.ChannelError):
        ch.read_log("SEQ conv=0 preset=0 window=1023 run=1024 code=615 hit=1\n", full)


def test_ngspice_log_errors():
    stopped = "1 : condition met: stop  when v(fin_o) > 0.5\ndoAnalyses: Too many iterations without convergence\n"
    assert convert.log_error("SEQ conv=0\n" + stopped) is None
    # the same line without the stop before it is a run that failed to converge
    assert convert.log_error("SEQ conv=0\ndoAnalyses: Too many iterations without convergence\n")
    assert convert.log_error("Error: no such vector v(x)\n")
    assert convert.log_error("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
    assert convert.log_error("Reference value :  1.0e-06\n") is None


def test_columns_and_interpolation():
    data = ch.read_columns(CASES / "tops.dat", ["time", "v(a)", "v(b)"])
    assert ch.value_at(data["time"], data["v(a)"], 2e-9) == pytest.approx(3.0)
    assert ch.value_at(data["time"], data["v(b)"], 0.5e-9) == pytest.approx(0.5)
    with pytest.raises(ch.ChannelError):
        ch.value_at(data["time"], data["v(a)"], 4e-9)
    with pytest.raises(ch.ChannelError):
        ch.read_columns(CASES / "tops.dat", ["time", "v(c)"])
    with pytest.raises(ch.ChannelError):
        ch.read_columns(CASES / "tops_short_row.dat", ["time"])
    with pytest.raises(ch.ChannelError):
        ch.read_columns(CASES / "missing.dat", ["time"])


def test_crossing_located_between_codes():
    codes = list(range(40, 65))
    diffs = [0.95e-3 * (c - 51.3) for c in codes]
    crossing, slope = ch.crossing_code(codes, diffs)
    assert crossing == pytest.approx(51.3, abs=1e-6)
    assert slope == pytest.approx(0.95e-3)
    with pytest.raises(ch.ChannelError):     # a swapped sign: the difference falls
        ch.crossing_code(codes, [-d for d in diffs])
    with pytest.raises(ch.ChannelError):     # no crossing inside the window
        ch.crossing_code(codes, [d + 0.1 for d in diffs])
    with pytest.raises(ch.ChannelError):
        ch.crossing_code(codes[:3], diffs[:3])


def test_gain_error_reads_a_known_slope_to_two_hundredths_of_a_percent():
    # review R11: a known gain of +0.3 % placed between codes, read from located transitions
    for gain in (0.003, -0.0025):
        lo, hi = 512 - 460.8 * (1 + gain), 512 + 460.8 * (1 + gain)
        codes_lo, codes_hi = list(range(int(lo) - 12, int(lo) + 13)), list(range(int(hi) - 12, int(hi) + 13))
        c_lo, _ = ch.crossing_code(codes_lo, [0.97e-3 * (c - lo) for c in codes_lo])
        c_hi, _ = ch.crossing_code(codes_hi, [0.97e-3 * (c - hi) for c in codes_hi])
        assert ch.gain_error_pct(c_lo, c_hi, -0.45, 0.45) == pytest.approx(100 * gain, abs=0.02)
    with pytest.raises(ch.ChannelError):
        ch.gain_error_pct(51.2, 972.8, 0.45, -0.45)


def test_input_errors_and_worst_in_both_orders():
    inputs = [0.0, -0.1, 0.1]
    errors = ch.input_errors(inputs, [514, 514 - 102, 514 + 105])
    assert errors[-0.1] == pytest.approx(-102 + 102.4)
    assert errors[0.1] == pytest.approx(105 - 102.4)
    assert ch.worst(errors, [-0.1, 0.1]) == pytest.approx(2.6)
    swapped = ch.input_errors(inputs, [514, 514 - 105, 514 + 102])
    assert ch.worst(swapped, [0.1, -0.1]) == pytest.approx(2.6)
    with pytest.raises(ch.ChannelError):
        ch.input_errors([0.1, 0.2], [1, 2])


def test_sampled_ramp_error():
    # P kicked down 0.2 mV, N up 0.2 mV: the lines' difference moves 0.4 mV, 0.41 LSB
    assert ch.sampled_ramp_error_lsb([0.3998, 0.5002], [0.4, 0.5]) == pytest.approx(0.4096, abs=1e-4)
    assert ch.sampled_ramp_error_lsb([0.4002, 0.5002], [0.4, 0.5]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ch.ChannelError):
        ch.sampled_ramp_error_lsb([0.4], [0.4, 0.5])


def test_falling_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 1.8]
    assert ch.falling_crossing(times, values, 0.9, 0.0) == pytest.approx(2.5)
    with pytest.raises(ch.ChannelError):      # a rise is not a fall
        ch.falling_crossing([0.0, 1.0], [0.0, 1.8], 0.9, 0.0)
    with pytest.raises(ch.ChannelError):      # nothing after the given time
        ch.falling_crossing(times, values, 0.9, 3.5)
