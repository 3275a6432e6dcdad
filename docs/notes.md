# Design notes: failures met, with cause and fix

Each block's own failures are in its note: [ramp generator (servo, array)](notes/ramp.md),
[ramp buffer](notes/buffer.md), [column (sampler, preamp, latch)](notes/column.md). This page holds
those met at the channel level, in the logic and in the benches around them. Every figure names the
run that made it; all are schematic.

1. **vlnggen's shim copies the low half of a 64-bit port into its high half.** With the thermometer
   bits on one 64-bit output, cells 32 to 43 turned on together with cells 0 to 11 (a logic-only
   deck through d_cosim, DAC at code 100). Cause: the shim tests bits with `1 << i` on an int, which
   wraps past bit 31. Fix: no port of tb/channel_seq.sv is wider than 32 bits (five output vectors);
   the element's node lists follow the order of the model's header (oc, o0, o1, o2, o3), held in
   one place, benches/channel.py.
2. **vlnggen names its library after a `.v` source.** With `.sv` sources it wrote a file named
   `.so`. Fix: the Makefile renames it to build/logic/channel_seq.so and fails if none was written.
3. **A comment starting with the simulator's name is a pragma.** A comment line in
   tb/channel_seq.sv that began with the tool's name stopped the build (BADVLTPRAGMA). Fix: reworded.
4. **The logic's outputs are all 0 at the analog operating point.** The d_cosim outputs change only
   after an input event, and an asynchronous reset held from time 0 acts only at the first clock
   edge: the operating point had trim code 0 and DAC code 0, and the trim jumped to its code at
   0.5 ns. The array's unit gate (about 300 pF) then settled with a time constant of about 3 us: the
   ramps' mid-scale level rose from 340.5 to 359.3 mV over the first 10 us (convert bench, tt, first
   run), the trim conversions ran on moving ramps and the trim came out 13 codes high (45; span 936),
   and the chain's codes were compressed by 1.9 % (error 8.8 LSB at +-0.45 V). Fix: the trim pins
   are held by DC levels at the run's code from time 0 (the trim is a static register in the
   product); the logic is held in reset for 230 ns before the first conversion.
5. **The transient's step was capped at its print step.** `.tran 0.2n` limits ngspice's step to
   0.2 ns: 4118 time points for the first 400 ns of the channel (scratch copy of the demo deck,
   tt). With `.tran 1n T 0 5n` and xtrtol = 7 (ngspice cuts trtol to 1 where XSPICE devices are
   present) the same interval took 503 points and 34 s instead of 160 s, and the top-plate readings
   at the strobes agreed within 1 uV of a step with the finer runs.
6. **A conversion's result printed after the run ended.** The logic prints a result one clock after
   the edge that reads the window's last decision; a run that stopped 5 ns after that edge had no
   record (demo bench, tt, first run: 'no result for conversion 0'). Fix: the run stops one clock
   and 10 ns after it.
7. **The sampling kick of 64 columns did not settle through a 1 um ramp line.** With 125 ohm of
   line (1 mm of 1 um metal 2) between the buffer and 64 pF of columns behind 63 accumulators, the
   kick settled to 0.1 LSB in 115 ns at tt (buffer bench, tt) against the 75 ns of sampling, and the
   lines' differential error at TS falling was 1.8 LSB at +-0.45 V (convert bench, tt, first run).
   Fix: the ramp lines are drawn 4 um wide (31 ohm, 0.3 pF estimated): 44 ns (buffer bench, tt).

8. **CI did not finish inside its 120-minute limit.** The sign-off took 813 CPU-minutes in 79 runs
   on the CI machine (ramp 529, gain 175, convert 63, comparator 19, servo 17; `make times` in CI's
   log), and CI stopped it. Causes: the ramp bench's 32 us transient (about 28 minutes a run, 19
   runs); every channel window run to its end, the +-32-code trim windows included, although the
   codes after a hit carry nothing; a convert run of 12 conversions in one ngspice. Fixes: the ramp
   bench reads the code statically (docs/notes/ramp.md); the logic ends each window a tail of 4
   codes after its hit (8 for the gain bench's fitted line), moves the next input itself three
   clocks before the next clock 0 and raises fin after the last result, where the deck stops
   (tb/channel_seq.sv, benches/channel.py); `.option klu` in every channel deck; the convert
   bench's conversions in three runs side by side, each led by the zero input. Measured at tt
   (`signoff sim`, schematic, machine shared with other runs): a gain point 8.3 minutes (was about
   15), of which the trim 5.2; convert 16 minutes of wall time with two runs side by side (24.8
   CPU-minutes), hence three; the demo 99 s (was over 3 minutes). The whole `.ci/run` on a clean
   clone of 4256c7d then took 56 minutes on 8 cores (376 CPU-minutes in 80 runs: gain 147, ramp
   102, convert 82; the longest run 15.4 minutes): inside CI's limit, still over the 45-minute bar
   (attempt 1 of 3; signoff/pending, ci_time).
   Attempt 2: the ramp bench's restarts from nodesets and the comparator's offset runs at a 0.5 ns
   step, against the drawn column now simulated in the channel: 63 minutes on a clean clone of
   94b692a (426 CPU-minutes in 80 runs; the longest run, convert at ff, 19.0 minutes).
   Attempt 3 (measured on a scratch copy, not applied): the four gain points and the convert run of
   one corner each repeat the same trim deck at 1.8 V and 27 C (about 450 CPU-seconds each, 15 trims
   and 112 CPU-minutes in CI). A scratch benches/convert.py let the first run at a corner simulate
   the trim and the others read its log, keyed by the deck's whole text, its included files, the
   sequence, the logic library and the start-up file, in a folder that signoff empties at each run.
   `signoff sim signoff/skydualramp.toml gain --corner tt --at vdd=1.62,1.98 --at temp=0 -j 2`
   (extracted column): every figure equal to the clean-clone run's (trim 28, span 917; -0.1608 % and
   +0.3029 %), 768 against about 1500 CPU-seconds. A list-scheduling replay of the recorded run
   times on 8 slots (it reproduces the recorded spec group within 7 s) puts the whole run at about
   58 minutes with it, still over 45: runs wait idle for their corner's trim, and signoff starts
   runs in the order of the locked [[spec]] rows (the [[bench]] order has no effect), so the
   longest runs cannot be started first from the project (46 minutes in the replay if they could).
   Not applied: its tests are not written, and `make times` would count a run's wait for the trim
   as CPU. Splitting the convert run over more processes was modelled slower (the convert run
   already takes three cores in one slot).
9. **A minute of every channel run goes to reading the netlist.** ngspice's `rusage all` after the
   demo deck at tt: 103 s in all, of which subcircuit and parameter expansion 43.9 s and parsing
   9.9 s (304,275 expanded lines: each kit device is a subcircuit), and the transient 56 s (3332
   accepted time points for 28 clocks). So a bench that splits its conversions over more ngspice
   runs pays about a minute for each; the convert bench does so only to keep its wall time near 10
   minutes. Measured again on the demo deck at tt under signoff's own start-up file (HSPICE
   compatibility; `rusage all`): parsing and expansion took 5.6 s, so the minute above was of a run
   without it; a channel run's cost is its transient (3462 accepted and 1186 rejected time points,
   18,338 iterations for the demo: about 46 % of the points in the 2 ns after each clock's rising
   edge, logic, bridges and DAC step, and 34 % at its falling edge, the latch's strobe). Four levers
   measured on that deck, none applied: the DAC bridges' edges at 1 ns (+0.7 % points, the located
   crossing +0.036 code), a 10 ns step limit (-2.8 % points, +0.030 code), itl4 = 30 (no change),
   gear integration (+31 % points).

10. **The lumped columns' switches opened before the measured column's.** spice/column_load.sp had
    a faster stand-in driver and 3/0.15 NMOS switches, so the 63 lumped columns let go of the ramp
    lines before the measured column did: the sampling's share of the gain change from 1.62 to
    1.98 V read -0.46 % (drift_lines, tt, 0 C, docs/crossings.md). Fix: the lumped load copies the
    sampler's S1/S2 and their driver (each device once, with m = 63): -0.41 %, the true figure.
11. **The other columns' charge injection kicked the shared ramp lines.** When TS falls, the
    63 other columns' S1/S2 inject charge into the lines while each column's own switch is still
    closing, and the 5 kohm accumulator lets it through: 43 to 62 mV per volt of input on the lines
    1 ns after TS falls at 1.62 V, 6 to 18 at 1.98 V (drift_lines over tt, ss, ff at 0 and 85 C).
    The kick is strongly non-linear in the supply, so most of the gain's drift lay below 1.8 V,
    where the trim is found, and ff at 1.62 V read high (+0.527 %). Fix: S1/S2's driver turns the
    NMOS halves off one inverter before the PMOS halves (spice/sampler.sp, spice/column_load.sp;
    the drawn driver takes one more track, docs/notes/column.md item 18): the lines' drift from
    1.62 to 1.98 V at ff, 0 C from -0.481 % to -0.183 % (drift_lines, schematic).

12. **Where the benches' CPU goes (review R13, CI time).** Each channel run and the ramp sweep are
    one analysis each; ngspice's `rusage all` on scratch copies of the decks that `signoff sim`
    wrote (one ngspice at a time on the shared machine, so CPU times vary by up to a third between
    equal runs; iteration counts do not). A gain point (`signoff sim signoff/skydualramp.toml gain
    --corner tt --at vdd=1.62 --at temp=0 -j 1`, extracted column): the trim 362 s, the held
    conversions 244 s. The trim deck in its +-32-code windows runs 86 clocks (codes 16 to 56 and 937
    to 975, 3 clocks each for the sample): at ss 47,394 Newton iterations over 12,173 time points
    (2,844 rejected), 396 s; at ff 48,709 over 12,543, 371 s; the netlist's reading about 6 s of
    each, the device load about three quarters of the transient (tt, item 13's run: 157 of 213 s).
    The ramp bench at tt (`signoff sim signoff/skydualramp.toml ramp --corner tt --samples 0 -j 1`):
    the operating point 7 s, the sweep 347 s; of the sweep (the same deck with `rusage all`, 345 s)
    the netlist's reading without HSPICE compatibility 41 s (expansion 30.7 s, parsing 10.4 s) and
    the DC analysis 313.5 s, 67,166 iterations over 2943 points (about 23 a point). At ss (1.62 V,
    0 C) the sweep took 406 s under signoff.
13. **The trim's windows narrowed to +-12 codes (measured, not taken).** The trim's two conversions
    in +-12-code windows about the ideal codes 51 and 973 (the other conversions' windows), with a
    second run in review R3's +-32-code windows after a window-edge reading, cost 46 clocks in place
    of 86: the trim deck took 218 s against 362 s at tt (both at 1.8 V, 27 C; +-12: 28,553
    iterations over 7,263 points), 219 s against 396 s at ss, 229 s against 371 s at ff (tt +-32:
    the gain point above; tt +-12: a scratch copy of its trim deck with another sequence.hex; ss and
    ff +-12: a scratch benches/convert.py in `signoff sim signoff/skydualramp.toml gain --corner ss
    --at vdd=1.62 --at temp=0 -j 1`, and ff at 1.98 V, 85 C; ss and ff +-32: scratch copies of those
    trim decks with review R3's sequence; extracted column). About 36 of the 359 CPU-minutes in 15
    trims. The readings moved with the window's start: at tt both read 52 and 971 (code 30); at ss
    +-12 read 52 and 972 (span 920, code 31) against 52 and 971 (919, code 30); at ff 53 and 968
    (915, code 26) against 53 and 970 (917, code 28). A trim code one or two away moves every gain
    and conversion figure by 0.125 % of gain a code (the gain point above, tt at 1.62 V and 0 C,
    read -0.3206 % with code 30 against +-0.4 %: 0.079 % of margin; ss at 1.62 V, 0 C read -0.1349 %
    with the +-12 run's code 31, code 30 not run), so it is not taken: benches/convert.py keeps
    +-32-code trim windows. The +0.45 V conversion started 15 codes before its crossing read up to 2
    codes from one started 35 codes before it (ff, 1.8 V, 27 C), where review R2 has the ramp-start
    jump settled to 0.25 LSB before the first counted code: not analysed yet; it bears on every
    +-12-code window of the gain and convert benches, and the full-length check (make full-length)
    ran at +0.1 V only. Not built: windows placed from a DC run of the generator at the window ends
    (a predicted crossing). The generator's operating point alone takes 7 to 8 s (the ramp bench's
    op run), the prediction leaves out the column's attenuation and offset (so its window could not
    be much narrower than +-12), and a window placed anywhere but review R3's moves the reading as
    above.
14. **The ramp bench's sweep in one step a code (taken).** The static sweep's schedule moved each
    input that changes from code k-1 to k in its own step and rested a step before each read (2943
    points; docs/notes/ramp.md item 16). Now every changing input moves in one step, which is the
    read: 1027 points (benches/ramp_decks.py, benches/ramp.sp). Scratch copies of the bench's run
    folder with each deck and `rusage all`, one core each, schematic generator:

| run | deck | points | iterations | sweep CPU | dnl_lsb | swing_mismatch_pct | swing_p_mv | headroom_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 2943 points | 2943 | 67,166 | 345 s | 0.000334812 | 0 | 505.819 | 268.037 |
| tt | 1027 points | 1027 | 29,094 | 197 s | 0.000334671 | 0 | 505.819 | 268.037 |
| ss | 2943 points | 2943 | 50,245 | 454 s | 0.000653602 | 0 | 505.183 | 195.663 |
| ss | 1027 points | 1027 | 31,873 | 366 s | 0.000765649 | 0 | 505.183 | 195.663 |
| tt sample 1 | 2943 points | 2943 | 58,539 | 351 s | 0.0986743 | 0.256904 | 505.319 | 266.422 |
| tt sample 1 | 1027 points, under signoff | 1027 | not counted | 243 s | 0.0986743 | 0.256904 | 505.319 | 266.422 |
| tt sample 2 | 2943 points | 2943 | 52,356 | 355 s | 0.0940976 | 0.0234309 | 504.431 | 270.71 |
| tt sample 2 | 1027 points, under signoff | 1027 | not counted | 141 s | 0.0940976 | 0.0234309 | 504.431 | 270.711 |
    (the 2943-point rows are the bench's own deck before the change: at tt and ss its figures equal
    those of `signoff sim signoff/skydualramp.toml ramp --corner tt|ss --samples 0`, whose sweeps
    took 347 and 406 s; the 1027-point deck under `signoff sim ... ramp --corner tt --samples 2`: tt
    229 s with the figures of its row, samples 1 and 2 in the table, their own seeds' draws; their
    2943-point rows ran in copies of those runs' folders, with their nodesets). The changes of the
    DNL figure, 1.4e-7 LSB at tt and 1.1e-4 LSB at ss (dnl_p 0.000654 to 0.000766; dnl_n and the
    difference within 4e-5), lie inside Newton's convergence tolerance on RP and RN (reltol 1e-4 of
    about 0.5 V plus vntol 1 uV: about 0.1 LSB) and follow the point that Newton starts from; they
    are 0.02 % of the 0.7 LSB row's margin; the swings, their mismatch and the headroom are equal to
    every printed digit, and the samples' figures are too (sample 2's headroom within 0.001 mV).
    Each of these sweeps fell back to gmin stepping twice (its first points), as before. The
    2943-point schedule's rest steps and one-input-a-step moves were kept for Newton's sake
    (docs/notes/ramp.md items 16, 19); with the nodesets (docs/notes/ramp.md item 19) the moves of
    all inputs together converge in fewer iterations in all: -57 % of the iterations at tt, -37 % at
    ss; about 45 CPU-minutes of the 111 of the ramp bench's 19 runs in CI (estimated from these
    runs, 17 of the 19 at tt; not a CI run).
15. **Levers left for the next attempt (not measured here).** A timestep limit in the ramp phase
    (item 9: a 10 ns limit, -2.8 % points); the servo bench's 12 us start-up transient and its
    64-point trim sweep (14 CPU-minutes in CI, not profiled here); the ramp bench's netlist reading
    without HSPICE compatibility (41 to 53 s of each of 19 runs, about 14 CPU-minutes, against about
    4 s in that mode, docs/notes/ramp.md item 19). With item 14 alone the benches are estimated at
    about 314 CPU-minutes, still over the 200 of review R13 (signoff/pending, ci_time).

16. **The sample remembered the previous one (review R21).** With 75 ns of tracking (TS high from
   clock 0 rising to clock 1 falling) the top plates were still short of a new input when TS fell:
   in the convert bench on the drawn column (clean-clone run of c140ce3, tops.dat) by up to 2.2 mV
   at ss for -0.3 V after +0.4 V, 0.4 mV at tt, 0.13 mV at ff. Cause: the plates settle through
   the accumulator's 5 kohm and S1's Ron into about 1.5 pF, a time constant of about 10 ns at ss,
   and 75 ns is about 7 of them. Fix: TS is high from clock 0 rising to clock 2 falling (125 ns;
   rtl/adc_ctrl.sv, phases S_CLK0 to S_CLK2): a conversion is 3 + W clocks, the DAC jumps to the
   preset at clock 3, and with W at most 1023 a conversion is still 1026 clocks (19.49 kS/s); the
   last code counted is 1022 (1023 reads as no hit). The tracking bench (benches/tracking.sp, row
   review_r21_tracking): a full-scale sample after the opposite one, the top plates' difference
   1 ns before TS falls against the input: 0.00092 LSB at tt, 0.0093 at ss, 0.0002 at ff
   (`signoff sim signoff/skydualramp.toml tracking --corner tt,ss,ff`, drawn column extracted,
   before the latch and layout changes of the same work); on a scratch copy with 75 ns of
   tracking the same bench read 1.176 LSB at ss and 0.087 at ff (a time constant of about 10 ns).

17. **The other columns' switch charge compressed the transfer (review R20).** With the column
    drawn and S1/S2's PMOS halves at 12/0.55, the convert bench still read the eight inputs 1 to 4
    codes short between the trim's points at +-0.45 V (eight_inputs 2.8 / 3.8 / 1.8 LSB at tt / ss
    / ff), where the sampling bench puts 0.3 to 0.4 LSB of bow in the single column. Cause, measured
    on scratch copies at tt (docs/notes/sampling.md, the split in the channel): when TS falls the 64
    columns' plates let go of their inputs, the lines' load drops from about 65 pF to a few pF, and
    the switches' channel charge kicks both lines while a column whose PMOS half still conducts
    takes Cs times the kick into its sample. The kick follows the columns' common input and cost
    about 4.8 % of gain (span 963 codes with ideal switches in the lumped columns, 919 with the
    real ones); the trim took it back at 1.8 V, 27 C only. Fix: 32 pF of MIM on each ramp line at
    the columns (scripts/gen_channel.py), which holds the lines through the kick, and R_S at 86
    units in place of 89 (and the pedestal at 195 units in place of 202) so that the trim lands
    near code 32 with the larger step the channel then needs (scripts/gen_ramp.py). Convert bench
    after the fix (`signoff sim signoff/skydualramp.toml convert --corner tt` and `--corner ss,ff`,
    drawn column extracted, generator schematic): trim codes 33 / 26 / 40, eight_inputs 0.8 / 0.8 /
    2.4 LSB, +-0.1 V 102 / -102 (tt), 102 / -102 (ss), 102 / -103 (ff), -0.49 V -0.24 / -1.24 /
    -2.24 LSB. The buffers with the added load (buffer bench, schematic, tt / ss / ff): phase
    margin 70.5 / 68.8 / 69.3 deg (74.3 to 75.5 before), one-LSB settling at most 15.8 ns (15.3),
    jump 50.4 ns (49.9), kick 64.8 ns (64.2). The servo and the ramp bench at ss with the new
    ratio: trim step at most 0.131 %, servo phase margin at least 76.8 deg, start-up 4.5 us, ramp
    DNL 0.0009 LSB, swings 522.7 mV. Area: 64 pF of MIM, about 32 000 um2, as a strip along the
    column row (not drawn: only the column is).

18. **The gain bench read the -0.45 V crossing about a code late.** The logic moves the next
    conversion's input three clocks before its clock 0 (tb/channel_seq.sv), while the window's last
    three codes are still read, and the held sample follows the input through the open S1/S2: in
    the held run at tt, 1.62 V, 85 C the top-plate difference fell by 2.8 mV at code 55 of the
    window 36 to 57, where it should have risen by 0.8 mV. crossing_code's least-squares line took
    those three readings in, so the -0.45 V crossing read about one code late (48.94 against 48.04
    from the readings before the move) and every gain point about 0.1 % low; the +0.45 V
    conversion, the last of its run, was clean. The gain row passed on that reading (ff 1.62 V
    85 C +0.334 % printed, +0.452 % read again without the late codes). Fix: benches/channel.py
    gives the time at which the logic moves the input (input_moves) and the readings taken before
    it (held_reads), and benches/convert.py's located crossings fit only those (tests/test_channel.py:
    the move's clock, the readings left out, a crossing on a waveform that falls after the move).
    The same circuit then read outside the row (gain attempt 9 below), and the circuit was mended
    (attempt 10).

## Gain error over supply (row gain_error)

With the trim held from 1.8 V and 27 C, the gain bench read at 1.62 V 0 C / 1.62 V 85 C / 1.98 V
0 C / 1.98 V 85 C (sign-off run on a clean clone of an earlier commit, schematic): tt +0.412 /
+0.240 / -0.250 / -0.357 %; ss +0.356 / +0.136 / -0.185 / -0.402 %; ff +0.412 / +0.280 / -0.361 /
-0.336 %, against a +-0.4 % row. These figures and those of attempts 1 to 8 were read before
item 18's fix, with the -0.45 V crossing about a code late: each sits about 0.1 % under what the
circuit did (tt 1.62 V 85 C, attempt 9's circuit: +0.244 % read then, +0.341 % now). Attempts 9 and
10 give figures read with the fix. The attempts recorded:

1. Analysis: the generator's share, a DC sweep of the supply with the servo and the array at code 0
   (scratch deck, tt): IRAMP +0.22 %, the falling ramp's full swing +0.24 % from 1.62 to 1.98 V.
2. The generator mended: the servo's output mirror of standard-Vt 0.5/8 units with lvt 1/4
   cascodes, R_N at 14 um, MP0/MP1 10.8/4 (scripts/gen_ramp.py): its share from -0.20..-0.26 % to
   -0.06..-0.08 % (drift_ramp over tt, ss, ff, 0 and 85 C; docs/crossings.md).
3. The sampling's share measured apart (drift_column, drift_lines) and the lumped load made to open
   with the measured column (item 10); gain bench after 2 and 3, `signoff sim ... gain`, schematic:
   tt 1.62 V 0 C +0.348 %, tt 1.98 V 85 C -0.254 %, ss 1.62 V 0 C +0.195 %, ss 1.98 V 85 C
   -0.297 %, ff 1.62 V 0 C +0.518 %, ff 1.62 V 85 C +0.482 % (docs/crossings.md). The ff points
   at 1.62 V missed; the next change was the sampler's (item 11).
4. S1/S2's NMOS halves turned off first (item 11). Gain bench, `signoff sim signoff/skydualramp.toml
   gain --corner C --at vdd=V --at temp=T`, schematic column, one point at a time with the other
   changes of the working tree (points marked * ran with the buffer's larger first stage of
   docs/notes/buffer.md item 11 already in; the two points run both ways differed by 0.06 and
   0.008 %): tt +0.193 / +0.127* / -0.037 / -0.042 %, ss +0.048 / -0.057* / -0.177* / -0.126 %,
   ff +0.100 / +0.023 / -0.101* / -0.108 % at 1.62 V 0 C / 1.62 V 85 C / 1.98 V 0 C / 1.98 V 85 C;
   every point within +-0.4 %. The trim codes found at 1.8 V, 27 C moved up to 38 (tt), 36 (ss)
   and 42 (ff), from 33 to 35. The clean-clone sign-off run of the commit that carries this change
   gives all twelve points on the drawn column (README).
5. The drawn column in the channel, with S1/S2's PMOS halves as one 15/0.6 finger each (for the
   hold droop and Ron on the drawn column, docs/notes/column.md item 19). Gain bench one point at a
   time, extracted column: tt 1.62 V 0 C -0.161 %, tt 1.98 V 85 C -0.099 %, ss 1.62 V 0 C
   -0.306 %, ss 1.62 V 85 C -0.823 %, ss 1.98 V 0 C +0.406 %, ff 1.62 V 0 C -0.238 %, ff 1.98 V
   85 C +0.410 %: three points miss. The larger PMOS half, opening last, leaves a channel charge on
   its top plate that follows the input and moves with supply and temperature (row gain_error,
   pending).
6. Analysis on the drawn column (extracted), the column alone on ideal ramp sources: a scratch
   copy of benches/drift_column.sp with seven columns at -0.45 to +0.45 V in 0.15 V steps and the
   run's own supply (`signoff sim <scratch>.toml drift5 --corner tt,ss,ff --at vdd=1.62,1.98 --at
   temp=0,85` and `--at vdd=1.8 --at temp=27`, the scratch configuration the main one plus that
   deck, 15 runs of about 80 s of CPU; not committed). The ramp volts per input volt at each
   crossing (1/a_eff, fitted over the seven) against the trim point 1.8 V, 27 C of the same corner:
   tt -0.094 / +0.812 / -0.517 / +0.411 %, ss -0.105 / +0.758 / -0.437 / +0.393 %, ff -0.086 /
   +0.750 / -0.570 / +0.360 % at 1.62 V 0 C / 1.62 V 85 C / 1.98 V 0 C / 1.98 V 85 C. So the
   column alone moves the gain by about +0.9 % from 0 to 85 C and -0.45 % from 1.62 to 1.98 V; the
   gain bench's figures (item 5 and the README) move the other way in both (-0.3 % with
   temperature, +0.4 % with supply at tt), so the generator and its lines carry an opposite share
   of about the same size, and the two partly cancel. Split at tt, 0 to 85 C at 1.62 V: the held
   difference per input volt +0.59 % (the switches' input-following charge and the preamp gates'
   share), the ramps' coupling onto the plates -0.37 % (the preamp's input capacitance). The
   residual about a straight line is within +-0.46 LSB over the seven inputs at every point (the
   bow that item 5's conversion rows show is not the column's alone). A trial of a slow turn-off of
   S1/S2's PMOS halves (S12B's pull-up 0.42/1 in place of 2/0.15, scratch, schematic column, tt):
   the temperature change of the gain grew from +0.69 to +1.01 % (1.8 V, 27 to 85 C): not applied.
   Next: the generator's and the lines' shares at the same points (drift_ramp, drift_lines on the
   drawn column), so that each part's temperature and supply change can be set small on its own
   rather than against the other.
7. S1/S2's PMOS halves 12/0.55 (docs/notes/sampling.md), the tracking phase at 125 ns (item 16)
   and the preamp of docs/notes/column.md item 22, on the drawn column extracted, one gain point
   at a time (`signoff sim signoff/skydualramp.toml gain --corner C --at vdd=V --at temp=T -j 1`,
   the stage-1 loads at 75/0.75): tt 1.62 V 85 C -0.4535 % (-0.468 with 15/0.6), ss 1.62 V 85 C
   -0.348 % (-0.823), ss 1.98 V 85 C -0.159 % (-0.392), ff 1.62 V 85 C +0.209 % (+0.484). Every
   point of the four moved toward zero; tt at 1.62 V, 85 C still misses. The twelve points are in
   the clean-clone run that the README's table comes from.
8. The split in the channel (docs/notes/sampling.md, convert bench at tt on scratch copies): the
   compression about the zero code and about 4.8 % of gain come from the other 63 columns' switch
   charge on the shared ramp lines at the sampling instant; the trim takes the gain back at 1.8 V,
   27 C, and the kick's change with supply and temperature is left.
9. The line capacitors (item 17: 32 pF of MIM on each line, R_S at 86 units), all twelve points
   (`signoff sim signoff/skydualramp.toml gain -j 6` on f5f6882, the gain bench with item 18's fix;
   drawn column extracted, generator schematic; trim codes 33 / 26 / 40):

   | corner | 1.62 V 0 C | 1.98 V 0 C | 1.62 V 85 C | 1.98 V 85 C |
   |---|---|---|---|---|
   | tt | -0.079 % | -0.233 % | +0.341 % | +0.176 % |
   | ss | +0.061 % | -0.065 % | +0.400 % | +0.204 % |
   | ff | -0.037 % | -0.189 % | +0.452 % | +0.334 % |

   ff at 1.62 V, 85 C misses the row, and ss there sits on it. What is left is mostly temperature:
   +0.34 to +0.49 % from 0 to 85 C at 1.62 V and +0.27 to +0.52 % at 1.98 V, against -0.12 to
   -0.20 % from 1.62 to 1.98 V. Before the fix the same circuit read 0.08 to 0.12 % lower at
   every point (the clean-clone `.ci/run` of 3faf604) and met the row.
10. The temperature change taken out (340aaa7). Where it lies, on scratch copies (`signoff sim` of
    benches/crossings.toml with a changed spice/sampler.sp, schematic column, one thread a run):
    - The sampling bench at tt, 1.8 V: the sampled difference per input volt h 1.01588 at 0 C and
      1.02288 at 85 C (+0.69 %), the crossing's ramp volts per input volt x 1.03349 and 1.04087
      (+0.71 %): the change is in the sample, none in the compare phase (on the drawn column,
      extracted, at tt 1.62 V 85 C: h 1.02316, x 1.06177, against 1.01758 / 1.05654 at 1.8 V 27 C).
    - drift_column's ramp volts per input volt at 1.62 V, 0 to 85 C at tt (as built +0.76 %):

      | change to the sampler | tt | ss | ff | other |
      |---|---|---|---|---|
      | none | +0.76 % | +0.75 % | +0.63 % | |
      | the PMOS halves' gate pull-up 8/0.15, or 0.5/0.15 | +0.76 %, +0.77 % | | | |
      | NMOS halves 2 x 3/0.15 | +0.75 % | | | |
      | PMOS halves 9/0.5 | +0.52 % | | | |
      | NMOS 2 x 10/0.15, PMOS 8/0.55 | +0.54 % | +0.49 % | +0.44 % | Ron 3.28 kohm at ss (R7 missed) |
      | NMOS 2 x 12/0.15, PMOS 6/0.55 | +0.43 % | +0.43 % | +0.34 % | Ron 4.10 kohm |
      | PMOS halves' wells on their own inputs | +0.34 % | +0.50 % | +0.17 % | forward-biased drain in hold |
      | wells switched from the input to VDD after the sample | ramp per input volt 0.983 (0 C) | | | gain lost |

      So it is the PMOS halves' channel charge, in proportion to their size: with their wells at
      VDD the low input side (0.575 V at -0.45 V) sits near their threshold, which falls with
      temperature, so that side's charge, and the chord through both sides, grows with temperature.
      With the wells on the inputs a plate held at code 0 (0.19 V above its 1.05 V input) drooped
      5.4 LSB over 25.6 us at ff, 1.62 V, 85 C (0.25 LSB as built; a scratch deck like the switch
      bench's droop with the ramps stepped after the sample); switched wells coupled the well's step
      through the drain junction (32 mV on a plate). The PMOS halves' size is held by R7 (Ron at ss
      over 0.55 to 1.3 V) and the hold droop (L at least 0.55; docs/notes/sampling.md), so the
      column's own change stays.
    - The mend: the ramp step rises with temperature by about as much. Each load R_L ends in R_M,
      metal 1 0.5 x 143 um (about 38 ohm at tt, 27 C), whose temperature coefficient makes R_L :
      R_S rise 0.34 % from 0 to 85 C; R_S at 87 units keeps the trim codes inside review R1's range
      (scripts/gen_ramp.py; docs/notes/ramp.md item 25). A first try, 58 ohm with 88 units (+0.51 %),
      read ss -0.216 % at 1.98 V, 85 C (the gain now falling with temperature there) and ff's trim
      code 42, outside review R1's 20 to 41 (trim codes 33 / 25 / 42, every point within -0.216 to
      +0.186 %). The applied one, all twelve points (`signoff sim signoff/skydualramp.toml gain -j 5`
      on 340aaa7's circuit; drawn column extracted, generator schematic; trim codes 30 / 23 / 38):

      | corner | 1.62 V 0 C | 1.98 V 0 C | 1.62 V 85 C | 1.98 V 85 C |
      |---|---|---|---|---|
      | tt | +0.030 % | -0.122 % | +0.111 % | -0.054 % |
      | ss | +0.069 % | -0.049 % | +0.043 % | -0.149 % |
      | ff | +0.027 % | -0.126 % | +0.198 % | +0.079 % |

      Every point within +-0.2 % (the clean-clone `.ci/run` of 397962a read the same twelve
      figures): a trim that lands a code (0.125 %) either way stays inside the row's +-0.4 %. The convert bench on the same circuit (`--corner tt,ss,ff`): trim codes 30 / 23 / 38
      (review R1's 20 to 41), eight_inputs 0.8 / 0.8 / 1.4 LSB at tt / ss / ff (2.4 at ff before),
      +-0.45 V within 0.8 / 1.2 / 1.2 LSB, -0.49 V at -0.24 / -1.24 / -1.24 LSB, +-0.1 V at +102 /
      -102 (tt, ss) and +102 / -103 (ff) about the zero-input code.
## The trim under mismatch (make trim-mismatch)

`make trim-mismatch` on a clean clone of 4256c7d (`signoff sim signoff/skydualramp.toml
trim_mismatch --corner tt --samples 4`, schematic, 4 fixed-seed mismatch samples of the whole
channel at tt, 1.8 V, 27 C; about 11 CPU-minutes a sample): each sample finds its trim code, then
converts 0, -0.45 and +0.45 V with it held; the gain error is read from located crossings, the
+-0.45 V errors after subtracting the zero-input code.

| sample | trim code | span at code 32 | zero-input code | -0.45 V | +0.45 V | gain error | +-0.45 V error |
|---|---|---|---|---|---|---|---|
| 1 | 56 | 949 | 509 | 49 | 971 | +0.012 % | 1.2 LSB |
| 2 | 51 | 943 | 515 | 54 | 975 | +0.011 % | 0.8 LSB |
| 3 | 27 | 916 | 508 | 48 | 969 | -0.013 % | 0.8 LSB |
| 4 | 30 | 919 | 510 | 51 | 970 | -0.244 % | 1.8 LSB |

The trim codes spread 27 to 56 (sigma 14.6 codes, about 1.8 % of gain): review R26 (docs/notes/ramp.md
items 21 to 24; pending). Sample 4 read -0.244 % after its own trim: review R27.

Those gain errors, and the figures of this section before the last table, were read before the
fix of item 18.

**Review R27, the cause.** The bench prints the gain error's split (benches/convert.py
trim_split): the span of the trim run's two codes at code 32 (S) against the span located from
its top-plate differences (L), the formula's rounding, and the rest (step_pct: the trim's step at
the code found, under mismatch); the located runs go 15 codes past the hit (12 read before the
input moves). Read before item 18's fix, S - L came out +0.45 to +1.65 codes (+1.0 on average over
13 runs at tt, ss and ff) and a trimmed sample's gain about 0.1 % low; a trim aimed one code long
was tried on the sized servo (496a7d6) and not applied. That code was the bench's own: the located
-0.45 V crossing read about a code late, so L came out a code short. Read with the fix, S - L is
+0.11 to +0.47 codes in the trim runs below, and -0.44 to +1.12 codes (+0.36 on average, about
0.04 % of gain) in the gain bench's twelve held runs on 340aaa7 (their codes against their
located crossings): the two codes' own quantization and a small lag of the first high decision,
so the trim task keeps its aim at 921.6, and each trimmed sample below reads within +-0.02 %.

**On the present circuit** (340aaa7, R_M in each load and R_S at 87 units; `signoff sim
signoff/skydualramp.toml trim_mismatch --corner tt --samples 4 -j 4`, what `make trim-mismatch`
runs, schematic generator, drawn column extracted), every sample, the miss included:

| sample | trim code | span at code 32 | located span | zero-input code | -0.45 V | +0.45 V | gain error | quant / round / step |
|---|---|---|---|---|---|---|---|---|
| 1 | 20 | 908 | 907.53 | 516 | 55 | 977 | +0.019 % | -0.052 / +0.025 / +0.046 % |
| 2 | 39 | 930 | 929.72 | 513 | 52 | 973 | -0.013 % | -0.030 / +0.036 / -0.020 % |
| 3 | 42 | 933 | 932.89 | 512 | 51 | 973 | +0.003 % | -0.012 / -0.013 / +0.028 % |
| 4 | 65: trim miss (out of range) | 960 | - | - | - | - | - | - |

Sample 4's ramps span 4.2 % short at code 32 (960 codes for 921.6): it needs code 65, past the
trim's 63; the task reports the miss and leaves the trim at 32, and the bench stops (no trimmed
figure exists). That is review R26 on one die in four. The three trimmed samples convert +-0.45 V
within 0.8 LSB and read -0.013 to +0.019 % of gain after their trim. (The samples' spans at code 32 are
not those of the earlier run of the same seed on 3faf604, 960 / 940 / 925 / 911; not analysed.)

## The full-length conversion (make full-length)

`make full-length` on the working tree of 8394044 (`signoff sim signoff/skydualramp.toml
full_length --corner tt`, schematic column, trim code 32, machine shared with three other
simulation jobs): +0.1 V converted in a full-length conversion (all 1024 codes, 1026 clocks) read
615, and the same input in a +-12-code preset window read 615: full_minus_preset = 0, so the
preset window stands for the full ramp at this input (architecture: the preset window). ngspice
took 4813 s of CPU time (80 CPU-minutes) for the one run; the bench's time-out is 120 minutes.

Again on a worktree of fd7781e (the circuit of the README's clean-clone run: the drawn column
extracted, S1/S2 12/0.55, the ramp lines' capacitors, R_S at 86 units; generator schematic; trim
code 32; `make full-length`, on a machine shared with the crossings and drift runs for its first
ten minutes): the full-length conversion of +0.1 V read 614 and the +-12-code preset window 614,
full_minus_preset = 0. The one ngspice run took 47 minutes of wall time (02:26:51 to 03:13:54).

## The conversion rows on the drawn column with the larger S1/S2 PMOS halves

The clean-clone sign-off run of 94b692a (convert bench, drawn column extracted, generator
schematic) read eight_inputs 2.8 / 4.4 / 2.4 LSB at tt / ss / ff (row 4), -0.49 V at -1.24 /
+0.76 / -4.24 LSB (review R2, row 4), and +-0.1 V at +100 / -101 (tt), +100 / -98 (ss), +103 /
-103 (ff) about the zero code (review R4, 101.4 to 103.4): the transfer bows between the trim's
two points at +-0.45 V. On the schematic column with the earlier S1/S2 (2 x 2.75/0.15 and
2 x 3/0.35) every one of these rows was met (clean-clone run of 4256c7d). Cause, as far as run:
S1/S2's PMOS halves, one 15/0.6 finger each since the hold-droop fix (docs/notes/column.md item
19), open last and leave on each top plate a channel charge that follows its input non-linearly;
the same charge moves the gain with supply and temperature (row gain_error). Then: S1/S2's PMOS
halves 12/0.55 (docs/notes/sampling.md) took the single column's bow to 0.43 LSB at most, and the
rest, the other columns' switch charge on the shared lines, was taken out by the line capacitors
(item 17): eight_inputs 0.8 / 0.8 / 2.4 LSB, review R2 and R4 met at tt, ss and ff.
