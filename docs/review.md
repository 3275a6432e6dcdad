# Review table: the design review's findings and what answers each

The findings R1 to R12 are those of the design review of the architecture plan (the project's
design-review document, table of findings); cases 1 and 2 are those of a second review of the plan,
R13 to R19 those of a review of the channel as first built, R20 to R28 those of a review of the drawn channel, "gain read" a fault found in the gain bench's own reading, and "start-up" one found in the servo bench's. Each row names the run or test that answers it,
its figure, and the run that made the figure. Figures are schematic unless they say extracted (only the column is drawn); the channel's benches (convert, gain, comparator, noise, switch, tracking, power) hold the drawn column extracted with the generator as schematics.
Where a row of the project's own configuration gates the finding, its name is given
(`review_r*` in signoff/skydualramp.toml).

| id | finding (short) | what answers it | figure, and the run that made it | state |
|---|---|---|---|---|
| R1 | trim range centred on no attenuation | the R_L : R_S ratio builds in the step that the channel needs at trim code 32: first 3 : 89 units with a 34-unit reference from a_nom = 0.985 (the top-plate capacitance without the preamp gates, second review, case 2); since the ramp lines' capacitors 3 : 86, and since R_M (metal in each load, docs/notes/ramp.md item 25) 3 units and R_M : 87 (the held top-plate difference is about 1.05 times the input, and the trim found code 61 with 89 units; docs/notes.md item 17); the trim code found at each corner must lie in 20 to 41 (`review_r1_trim_code`), the range re-derived from review R26's bar: from there codes 0 to 63 of 0.125 % reach +-4 sigma of 0.65 % both ways (docs/notes/ramp.md item 21; 8 to 56 before) | trim code 30 at tt, 23 at ss, 38 at ff (convert bench, clean-clone `.ci/run` of c988d1d) | met at every corner; the spread over mismatch is over review R26's bar (R26) |
| R2 | the mid-scale jump lands on a counted strobe; sample-phase decisions reach the code latch | logic: the jump at clock 2, three codes blanked, hold buffer reset at clock 0, only ramp-phase decisions counted (rtl/adc_ctrl.sv, rtl/code_latch.sv); the 0.26 V jump under full load settles to 0.25 LSB by 175 ns (`review_r2_jump_settling`); -0.49 V converts within 4 LSB (`review_r2_low_input`) | jump 50.4 ns at tt, 44.5 at ss, 48.7 at ff (buffer bench); -0.49 V: -0.24 LSB at tt, -1.24 at ss, -1.24 at ff (convert bench); both in the clean-clone `.ci/run` of c988d1d | met at every corner |
| R3 | trim conversions at +-0.48 V fall off the code range | the trim task converts +-0.45 V in +-32-code windows; a window-edge reading or a code outside 0 to 63 is a listed trim miss, never clamped, and fails the bench (tb/channel_seq.sv, benches/convert.py); its own test drives the real logic with a behavioural comparator (tests/test_trim_task.py, tests/logic/trim_tb.sv) | no error: code 31 (span 921); +3 %: 56; -3 %: 7; +5 %: code 71, miss (out of range); -5 %: code -8, miss; +8 %: window-edge miss (tests/test_trim_task.py, Verilator) | met |
| R4 | P and N names gave an inverted transfer | TOPP rides RAMP_N, TOPN rides RAMP_P, preamp INP = TOPN side; `review_r4_polarity_plus`, `review_r4_polarity_minus` | +0.1 V reads +102 at tt, ss and ff; -0.1 V reads -103 at tt and ff, -102 at ss, about the zero-input code (convert bench, clean-clone `.ci/run` of c988d1d); before the ramp lines' capacitors +100 / -101 at tt (docs/notes.md item 17) | met at every corner |
| R5 | the sampling kick of 64 columns was unseen | the lumped 63 columns (spice/column_load.sp) sample the same input through a 63-fold switch on the same TS, from their own accumulators; the ramp lines drawn 4 um wide (docs/notes.md, 7) and, since review R20, 32 pF of MIM on each line at the columns (item 17); the lines' differential 1 ns before TS falls against the zero-input conversion's (`review_r5_sampled_ramp`), and the buffer bench's kick settling with the line capacitors in its load (`review_r5_kick_settling`) | kick settles in 52.6 ns at tt, 64.8 at ss, 47.7 at ff (buffer bench); sampled-ramp error 0.0142 LSB at tt, 0.0266 at ss, 0.0182 at ff (convert bench); both in the clean-clone `.ci/run` of c988d1d | met at every corner |
| R6 | standard PMOS stacks have no headroom at ss | lvt devices where stacks need them; each block bench prints headroom_mv; rows for the column and the buffer at ss (`review_r6_headroom_column`, `review_r6_headroom_buffer`) | column 118.1 mV (comparator bench, ss), buffer 54.2 mV (buffer bench, ss), servo 104.7 mV (servo bench, ss), array 173.9 mV (ramp bench, ss); all in the clean-clone `.ci/run` of c988d1d | met at ss |
| R7 | the sampling switch had a dead band at ss | lvt transmission gates; S1's resistance swept over 0.55 to 1.3 V at ss (`review_r7_switch_resistance`, benches/switch.sp) | 2.73 kohm at ss (switch bench, drawn column extracted, clean-clone `.ci/run` of c988d1d) | met |
| R8 | three 40 MHz preamp stages do not settle in time | three stages of 125, 145, 155 MHz at ss; the comparator bench steps from the settled opposite side in both directions (`comparator_resolve`); power (`column_power`) | resolve 11.37 ns worst over 30 samples at ss (comparator bench); the drawn column alone 10.34 / 11.25 / 10.00 ns at tt / ss / ff (column sign-off, extracted); column power 257.4 uW at tt (power bench); all in the clean-clone `.ci/run` of c988d1d | met |
| R9 | the offset budget left out loads and stage 2; Cp | the preamp's first pair is lvt, W*L 30 um2; `comparator_offset_sigma` at ss; Cp printed by the switch bench | offset sigma 2.652 mV over 30 samples at ss (comparator bench, drawn column extracted, clean-clone `.ci/run` of c988d1d; 2.97 mV before review R22's preamp); Cp as the converter sees it, the switches' input-dependent charge included, 313 fF at ss and 111 to 114 fF at ff (switch bench, same run); split by device in docs/notes/column.md items 20 and 21 | row met; the split by device at most 2.2 mV open (review R22, signoff/pending) |
| R10 | the preamp's gate charge enters the transfer | S3 to S6 hold the gates at VCM while sampling; `convert` includes +-0.2 V and +-0.1 V among its eight inputs | eight inputs within 0.8 LSB at tt, 0.8 at ss, 1.4 at ff (convert bench, clean-clone `.ci/run` of c988d1d); the model's INL against the transistors is not built | met at every corner; the model part open |
| R11 | the gain budget left out its own quantized read | the gain bench locates each transition from the top-plate difference read before every strobe, a least-squares line over the window (benches/channel.py, crossing_code); its test reads a known gain of +0.3 % and -0.25 % to within 0.02 % (tests/test_channel.py) | gain error from -0.113 to +0.237 % over tt, ss and ff at the four supply and temperature points, each crossing located from the readings before the input moves (gain bench, clean-clone `.ci/run` of c988d1d) | test met; `gain_error` met |
| R12 | no CI time budget | preset windows (+-12 codes, +-32 for the trim); `make times` prints each bench's CPU time at each corner after the sign-off (scripts/bench_times.py) | see R13 | answered by R13's figures; the 45-minute bar is R13's |
| R13 | CI cost: 146 minutes on 8 cores (888 CPU-minutes), over CI's 120-minute limit | the ramp bench reads the code statically (a DC sweep of the whole generator, benches/ramp_static.py); every channel window ends 4 codes after its hit (8 for the gain bench), the logic moves the next input and raises fin, where the deck stops (tb/channel_seq.sv, benches/channel.py); `.option klu` in the channel decks; the convert bench in three ngspice runs side by side; the measurement tests beside the sign-off; no row, corner, sample or point dropped | 45 minutes in all (2675 s), 292.1 CPU-minutes in 83 runs (gain 109.1, convert 70.0, ramp 61.6, comparator 22.4, servo 15.9, noise 7.3, power 3.7), the longest run 13.3 minutes of wall (convert at ff), `make times` in the clean-clone `.ci/run` of c988d1d (49 minutes and 345.4 CPU-minutes on 397962a, gain 135.5; 44 minutes and 312.3 on 3faf604, gain 112.9; `make times` can count a run's wait for its log's last write) | open: over 200 CPU-minutes, within the 45-minute bar on this run (over it on 397962a); every run within 15 minutes. Attempt 1, 56 minutes (clean clone of 4256c7d); attempt 2, 63 minutes and 426 CPU-minutes with the drawn column in the channel (94b692a), 55 and 376 on c34112b; attempt 3, the trim shared between a corner's runs, measured on a scratch copy and not applied (benches share no results); attempt 4, the ramp bench's sweep in 1027 points (taken) and +-12-code trim windows (not taken: the trim code moved); attempt 5, the run of fd7781e, with the ramp sweep of attempt 4 (ramp 72 CPU-minutes against 111 on c140ce3); the gain bench's 137 CPU-minutes (112 on c140ce3) grew with the circuit's changes, not analysed (docs/notes.md items 8 and 12 to 15; signoff/pending, ci_time) |
| R14 | `make demo` stopped at its 20-minute limit | the demo converts in one window ended 4 codes after its hit, KLU, and stops at fin; the README says how long it takes | code 614 for +0.1 V in 1 minute 51 s at tt on one core of a shared machine (`make demo` on fd7781e, drawn column extracted, generator schematic, 29 clocks); about a minute of it is ngspice reading the netlist (docs/notes.md, 9) | met |
| R15 | the ramp DNL figure was not trustworthy (a B-source decoder with no breakpoints: single codes 0.87 LSB off at tt, 3.09 in samples) | two methods: the static ramp bench in CI (benches/ramp_static.py, a DC sweep of the whole generator through all 1024 codes) and the transient at the converter's timing with PWL edges and breakpoints, read 25 ns after each 50 ns step (`make ramp-tran`, benches/ramp_tran.sp); both under the tests of benches/ramp_dnl.py | tt, nominal: static 0.00033 LSB, transient 0.0072 LSB, largest per-step difference 0.0071 LSB (`make ramp-tran`, schematic, before R_S at 86 units); at the strobes the unit gate moved 10 uV and the cascode gate 13 uV: no dynamic error; in the clean-clone `.ci/run` of c988d1d, schematic: ramp_dnl 0.00096 LSB worst (ss), 0.173 over 16 samples, swing match 0.744 % worst sample | met; the static bench runs ngspice without signoff's HSPICE-compatibility line (signoff/pending, ramp_startup_file, tool:) |
| R16 | gain falls about 1.7 % per volt; the column's share unmeasured | three drift benches split the shares (`make drift`, docs/crossings.md); the servo's output mirror mended (generator -0.06 to -0.08 % from 1.62 to 1.98 V); the lumped load opens with the measured column; S1/S2's NMOS halves turned off first (lines' drift at ff, 0 C -0.481 to -0.183 %, drift_lines, schematic) | with the schematic column and S1/S2 at 2 x 2.75/0.15 and 2 x 3/0.35, every gain point within +-0.2 % (docs/notes.md, gain error over supply, attempt 4); on the drawn column with 15/0.6 PMOS halves, ss 1.62 V 85 C -0.823 %; with 12/0.55 and the ramp lines' capacitors a temperature change of +0.27 to +0.52 % from 0 to 85 C, taken out by R_M in each load (docs/notes.md, gain attempt 10): every point within -0.113 to +0.237 % (gain bench, clean-clone `.ci/run` of c988d1d) | met (`gain_error`, and review R20's +-0.3 %) |
| R17 | input noise 0.42 mV against 0.45; the generator's part 0.38 mV | the buffers' cascode-gate bias branches bypassed (4 pF on VBPC and VBNC), larger Miller capacitors (docs/notes/buffer.md, 9), then the buffer's first stage three times larger (items 11 to 13; a wider array met the aim but was not adopted) | counted as review R28 corrects it (the sampled part and the decision part at codes 16, 512, 1007): input noise 0.235 / 0.263 mV at tt (0 / 85 C), 0.243 / 0.268 at ss, under the 0.40 aim; the generator's part 0.196 / 0.216 mV against the preamp's 0.096 / 0.113 at tt, 0.189 / 0.211 against 0.130 / 0.137 at ss (noise bench, drawn column extracted, generator schematic, clean-clone `.ci/run` of c988d1d); counted once at code 512, the clean-clone run of fd7781e read 0.174 / 0.197 mV at tt, the generator's part 0.115 / 0.126 against 0.096 / 0.113 | total met; the balance not met at any run since review R28, three attempts recorded (signoff/pending, noise_balance) |
| R18 | the buffer keeps 30 mV of headroom at ff | the buffer at the crossing ff, 1.62 V, 85 C (`make crossings`) | phase margin 64.2 deg, one-LSB settling 9.3 ns, loop gain 69.8 dB, headroom 32 mV there (buffer bench, docs/crossings.md, schematic, first-cut buffer); with the larger first stage 72.4 deg and 14.2 ns there (docs/crossings.md); on fd7781e, with the line capacitors in its load: 66.8 deg, 14.8 ns, 68.6 dB, headroom 36 mV there (`make crossings`, docs/crossings.md, schematic) | met: it settles |
| R19 | project files spoke of people; the README's table came from another commit's run | reworded (benches/noise.sp, docs/notes/ramp.md, docs/notes/column.md, this table); the README's tables are the clean-clone `.ci/run` of 4256c7d, schematic and say so | no such word left (grep over the project) | fixed |
| R20 | the sampled transfer bows at ss (small-signal gain about 3 % under the trim's chord, convert bench, drawn column) | the sampling bench splits the column's own mechanisms (benches/sampling.sp, bench "sampling", no row; tests/test_sampling_bench.py): tracking memory, the sampled difference and the compare phase; S1/S2's PMOS halves 12/0.55 in place of 15/0.6, drawn (docs/notes/sampling.md); the convert bench split in the channel on scratch copies (the window start, ideal switches in the lumped columns); then 32 pF of MIM on each ramp line and R_S at 86 units (docs/notes.md item 17); then R_M in each load, R_S at 87 units (gain attempt 10) | the column alone: tracking memory under 0.002 %, compare phase under 0.01 LSB, the PMOS halves' bow 0.43 LSB at most (ss, extracted); in the channel at tt the other 63 columns' switch charge on the shared lines made the compression (about 4.8 % of gain: span 963 codes with ideal lumped switches, 919 with real ones; the window start not a cause); R7 and the droop in R7's row and hold_droop. After the line capacitors and R_M (clean-clone `.ci/run` of c988d1d): eight inputs 0.8 / 0.8 / 1.4 LSB at tt / ss / ff, -0.49 V -0.24 / -1.24 / -1.24 LSB, +-0.1 V +102 / -103 at tt and ff, +102 / -102 at ss, gain points -0.113 to +0.237 %, R7 2.73 kohm at ss, hold droop 0.083 LSB at ff 1.62 V (convert, gain and switch benches); the column crosstalk 16 codes at +-0.4 V before the line capacitors, 2 to 3 after (scratch copies at tt, docs/notes/sampling.md) | met: every gain point within +-0.3 %, eight inputs within 2 LSB, review R2 and R4, R7 and the droop at every corner; the column's own temperature change stays, taken out in the generator (docs/notes.md, gain attempt 10) |
| R21 | the sample remembers the previous one (tracking time constant about 10 ns at ss against 75 ns of tracking) | TS high for 125 ns, clock 0 rising to clock 2 falling (rtl/adc_ctrl.sv; a conversion is still 1026 clocks); the tracking bench (benches/tracking.sp, `review_r21_tracking`): a full-scale sample after the opposite one, the top plates' difference 1 ns before TS falls against the input, at most 0.1 LSB | 0.0008 LSB at tt, 0.0096 at ss, 0.0002 at ff (tracking bench, drawn column extracted, clean-clone `.ci/run` of c988d1d); on a scratch copy with 75 ns of tracking the same bench read 1.176 LSB at ss (docs/notes.md item 16) | met at every corner |
| R22 | offset margin: comparator_offset_sigma 2.97 mV at ss on the drawn column, and the split by device over 2.2 mV | the preamp's stage-1 loads 75/0.75 and 37.5/0.75, stage-2 loads 28/0.7 and 14/0.7, tails at 40 and 20 uA, drawn (docs/notes/column.md items 21 and 22; 90/0.9, 80/1.6, 120/1.2 and standard loads tried) | comparator_offset_sigma 2.652 mV over 30 samples at ss, every sample resolving within 11.37 ns (comparator bench, drawn column extracted); the column alone resolves in 10.34 / 11.25 / 10.00 ns at tt / ss / ff with a 10 um pitch (column sign-off, SIGNOFF PASS); all in the clean-clone `.ci/run` of c988d1d; the split by device not run on the applied sizing, estimated about 2.3 mV from docs/notes/column.md item 21's shares | row met; the split by device at most 2.2 mV not shown (signoff/pending, review_r22_offset_split) |
| R23 | the review table's figures came from runs other than the README's | every figure of R1 to R25 below that a CI bench makes is from the clean-clone run that the README's table comes from; figures that CI does not make name their own run; the listed miss of the measurement tests is re-listed as what it is (tests/test_column_benches.py: the switch bench's added-capacitor case, xfail; the comparator's two sampled-input cases plain tests again) | this table | fixed |
| R24 | CI time: 53 minutes on 8 cores, 359 CPU-minutes, against the 45-minute bar, with the model and the flow still to come | the ramp bench's sweep in one step a code (1027 points in place of 2943); the trim in +-12-code windows measured and not taken (it moved the trim code by 1 at ss and 2 at ff); the trim shared between benches not applied (benches share no results) | 45 minutes, 292.1 CPU-minutes in 83 runs, the longest run 13.3 minutes (clean-clone `.ci/run` of c988d1d; 49 minutes and 345.4 CPU-minutes on 397962a, 44 and 312.3 on 3faf604, 49 and 339.9 on fd7781e, 53 and 359 on c140ce3) | open: over 200 CPU-minutes, and over the 45-minute bar on 397962a (signoff/pending, ci_time) |
| R25 | the latch's reset did not force COMP low (COMP followed SA while RST was high) | COMP = NOR(QB, RST) in spice/latch.sp, drawn; tests/test_latch_reset.py (spice/latch.sp alone at tt): COMP stays low under RST through three decisions, and once RST falls it follows decisions of both signs, in both orders; the earlier output stage, edited into a copy, lets COMP follow the core under RST (the test's reading sees it) | 3 passed (`python3 -m pytest -q tests/test_latch_reset.py`, schematic latch) | fixed |
| R26 | the trim's range over mismatch: `make trim-mismatch` found codes 27 to 56 over 4 samples; the generator's untrimmed gain, sigma 1.92 % over the ramp bench's 16 samples, against a trim of x0.96 to x1.039 | the ramp bench prints each sample's untrimmed gain (`fs_gain_pct`, benches/ramp_dnl.py, tests/test_ramp_dnl.py) and `review_r26_gain_sigma` holds its sigma at 0.65 % at most, from which review R1's range is re-derived (20 to 41); `make gain-split` splits it by source (benches/gain_split.sp, tests/test_gain_split.py; docs/notes/ramp.md item 21). Three attempts, each with the servo sized for matching (followers 64/8, MP0/MP1 up to 43.2/16, mirror units 0.5/16, Cc up to 7.2 pF; items 22 to 24): codes of 1/640, codes of 1/800, and the trim aimed one code long (R27); each met the row (0.594 % over the ramp bench's 16 samples) and left one gain point outside +-0.4 % (ff 1.98 V 0 C -0.569 and -0.461 %, tt 1.62 V 85 C +0.409 %): the sized servo lost MP1/MP0's systematic temperature change that had offset part of the column's (R20), so the servo stays as it was | fs_gain sigma 1.65 % over 16 samples at tt (ramp bench, clean-clone `.ci/run` of c988d1d, MP1 and the output mirror four times larger for the start-up); by source 1.82 / 1.98 / 1.66 % at tt / ss / ff over 30 samples, 0.50 / 0.55 / 0.44 % sized (`signoff sim benches/crossings.toml gain_split --corner tt,ss,ff --samples 30` on 7536ea6 and 2337218, schematic) | open: three attempts recorded (signoff/pending, review_r26_gain_sigma); next the sized servo with R_M |
| R27 | sample 4 of `make trim-mismatch` read -0.244 % of gain after its own trim (a step was 0.125 %) | the trim_mismatch bench prints the gain error's split by cause (benches/convert.py trim_split, tests/test_trim_split.py): the two codes' span against the span located from the top-plate differences at code 32, the formula's rounding, and the rest (the trim's step at the code found, under mismatch). The cause was the bench's own reading: the located -0.45 V crossing took in readings made after the input moved and came out about a code late (docs/notes.md item 18); read with the fix, the two spans agree within half a code and the trim keeps its aim at 921.6 | `make trim-mismatch` on 340aaa7 (4 samples at tt, schematic; docs/notes.md): sample 4 a trim miss (span 960 at code 32, code 65: review R26); samples 1 to 3 trim codes 20 / 39 / 42, gain after trim +0.019 / -0.013 / +0.003 %, +-0.45 V within 0.8 LSB, the codes' span over the located one by +0.11 to +0.47 codes | fixed |
| R28 | the noise bench counted the generator once: its noise frozen into the sample left out, code 512 only | benches/noise.sp: the lines' noise frozen into the sample (a column tracking on the generator's lines at code 512 under the channel's line load, against the same on ideal lines) and at the decision at codes 16, 512 and 1007; the worst code's power sum is input_mv (docs/notes/noise_sampled.md; tests/test_column_benches.py, test_noise_*) | input_noise 0.268 mV at worst (ss, 85 C, noise bench, drawn column extracted, clean-clone `.ci/run` of c988d1d), the worst code 1007 | input_noise met; review R17's balance re-judged (not met) |
| gain read | fit took readings after the input moved: gain about 0.1 % low | readings before the move only (tests/test_channel.py); R_M in each load (docs/notes.md item 18, attempt 10) | -0.113 to +0.237 % (`.ci/run` of c988d1d) | fixed |
| start-up | bench read the servo's pin, not the array: ramp current took 27 to 35 us | reads v(RP) + v(RN) (tests/test_servo_startup.py); start-up path, 136-unit reference (docs/notes/ramp.md item 26) | 5.81 to 6.70 us (`.ci/run` of c988d1d) | fixed |
| redraw | the preamp's gates and stage-1 outputs not drawn alike (GP 33.2 fF to VSS against GN 20.7; A1P and A1N 2.9 fF apart) | layout/column.py draws GP/GN and A1P/A1N as mirror images with the same neighbours; scripts/pair_caps.py prints a pair's extracted capacitances side by side (docs/notes/column.md item 24) | GP/GN 46.09 / 46.11 fF in all, A1P/A1N 70.39 / 69.67 fF (scripts/pair_caps.py on the column's extraction); the column's sign-off SIGNOFF PASS: KLayout and Magic DRC, netgen LVS, extraction, resolve 10.34 / 11.25 / 10.00 ns at tt / ss / ff, pitch 10 um (clean-clone `.ci/run` of c988d1d); the PNG redrawn by `make layout-plot` | fixed |
| case 1 | TS from a falling-edge register gives 50 ns of sampling | TS = a rising-edge register (clock 0) OR a falling-edge one (clock 0 falling to clock 1 falling): high from 0 to 75 ns, glitch-free (rtl/adc_ctrl.sv; since review R21 it runs to clock 2 falling, 125 ns); the convert bench samples each +-input right after its opposite's full sample | TS rose at 51.6 ns and fell at 127.3 ns for a clock 0 at 50 ns (logic-only d_cosim deck, scratch); eight inputs within 0.8 LSB at tt in that order (convert bench, tt) | fixed |
| case 2 | trim range centred on a ratio that counts the preamp gates | a_nom from the top-plate capacitance without the gates (0.985), the ratio built from it; since the ramp lines' capacitors the ratio follows the step that the channel needs (R1, R_S at 87 units with R_M); the trim code must lie in 20 to 41 (review R26) | trim code 30 at tt, 23 at ss, 38 at ff (convert bench, clean-clone `.ci/run` of c988d1d) | fixed at every corner |
