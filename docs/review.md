# Review table: the design review's findings and what answers each

The findings R1 to R12 are those of the design review of the architecture plan (the project's
design-review document, table of findings); cases 1 and 2 are those of a second review of the plan,
and R13 to R19 those of a review of the channel as first built. Each row names the run or test that answers it,
its figure, and the run that made the figure. Figures are schematic unless they say extracted (only the column is drawn).
Where a row of the project's own configuration gates the finding, its name is given
(`review_r*` in signoff/skydualramp.toml).

| id | finding (short) | what answers it | figure, and the run that made it | state |
|---|---|---|---|---|
| R1 | trim range centred on no attenuation | the R_L : R_S ratio (3 : 89 units with a 34-unit reference) builds 1/a_nom in, with a_nom = 0.985 from the top-plate capacitance without the preamp gates (second review, case 2); the trim code found at each corner must lie in 8 to 56 (`review_r1_trim_code`) | trim code 35 at tt, 33 at ss, 38 at ff (convert bench, clean-clone sign-off run) | met at every corner |
| R2 | the mid-scale jump lands on a counted strobe; sample-phase decisions reach the code latch | logic: the jump at clock 2, three codes blanked, hold buffer reset at clock 0, only ramp-phase decisions counted (rtl/adc_ctrl.sv, rtl/code_latch.sv); the 0.26 V jump under full load settles to 0.25 LSB by 175 ns (`review_r2_jump_settling`); -0.49 V converts within 4 LSB (`review_r2_low_input`) | jump 33.5 ns at tt, 33.7 at ss, 29.8 at ff (buffer bench); -0.49 V: -0.24 LSB at tt, -1.24 at ss, +1.76 at ff (convert bench, sign-off run) | met at every corner |
| R3 | trim conversions at +-0.48 V fall off the code range | the trim task converts +-0.45 V in +-32-code windows; a window-edge reading or a code outside 0 to 63 is a listed trim miss, never clamped, and fails the bench (tb/channel_seq.sv, benches/convert.py); its own test drives the real logic with a behavioural comparator (tests/test_trim_task.py, tests/logic/trim_tb.sv) | no error: code 31 (span 921); +3 %: 56; -3 %: 7; +5 %: code 71, miss (out of range); -5 %: code -8, miss; +8 %: window-edge miss (tests/test_trim_task.py, Verilator) | met |
| R4 | P and N names gave an inverted transfer | TOPP rides RAMP_N, TOPN rides RAMP_P, preamp INP = TOPN side; `review_r4_polarity_plus`, `review_r4_polarity_minus` | +0.1 V reads +103, -0.1 V reads -102 about the zero-input code at tt, ss and ff (convert bench, sign-off run) | met at every corner |
| R5 | the sampling kick of 64 columns was unseen | the lumped 63 columns (spice/column_load.sp) sample the same input through a 63-fold switch on the same TS, from their own accumulators; the ramp lines drawn 4 um wide (docs/notes.md, 7); the lines' differential 1 ns before TS falls against the zero-input conversion's (`review_r5_sampled_ramp`), and the buffer bench's kick settling (`review_r5_kick_settling`) | kick settles in 44 ns at tt, 58 at ss, 40 at ff (buffer bench); sampled-ramp error 0.0068 LSB at tt, 0.039 at ss (worst), convert bench, sign-off run | met at every corner |
| R6 | standard PMOS stacks have no headroom at ss | lvt devices where stacks need them; each block bench prints headroom_mv; rows for the column and the buffer at ss (`review_r6_headroom_column`, `review_r6_headroom_buffer`) | column 117 mV nominal, at least 111 mV over 30 samples (comparator bench, ss), buffer 51.8 mV (buffer bench, ss), servo 93 mV (servo bench, ss), array 197 mV (ramp bench, ss) | met at ss |
| R7 | the sampling switch had a dead band at ss | lvt transmission gates; S1's resistance swept over 0.55 to 1.3 V at ss (`review_r7_switch_resistance`, benches/switch.sp) | 2.73 kohm at ss (switch bench, ss) | met |
| R8 | three 40 MHz preamp stages do not settle in time | three stages of 125, 145, 155 MHz at ss; the comparator bench steps from the settled opposite side in both directions (`comparator_resolve`); power (`column_power`) | resolve 10.02 ns worst over 30 samples at ss (comparator bench); column power 247.9 uW at tt (power bench) | met |
| R9 | the offset budget left out loads and stage 2; Cp | the preamp's first pair is lvt, W*L 30 um2; `comparator_offset_sigma` at ss; Cp printed by the switch bench | offset sigma 2.36 mV over 30 samples at ss (comparator bench, schematic column); Cp 17.5 fF at tt, 19.3 at ss, 17.3 at ff (switch bench, schematic); on the drawn column, extracted: 2.97 mV at ss, split by device in docs/notes/column.md item 20 (first pair 1.77, stage-1 lvt loads 1.69, stage 2 1.07 mV: the loads over their budget) | missed on the drawn column (signoff/pending) |
| R10 | the preamp's gate charge enters the transfer | S3 to S6 hold the gates at VCM while sampling; `convert` includes +-0.2 V and +-0.1 V among its eight inputs | eight inputs within 0.8 LSB at tt, 1.8 at ss, 1.6 at ff (convert bench, sign-off run); the model's INL against the transistors is not built | met at every corner; the model part open |
| R11 | the gain budget left out its own quantized read | the gain bench locates each transition from the top-plate difference read before every strobe, a least-squares line over the window (benches/channel.py, crossing_code); its test reads a known gain of +0.3 % and -0.25 % to within 0.02 % (tests/test_channel.py) | gain error from +0.412 to -0.402 % over tt, ss and ff at the four supply and temperature points (gain bench, sign-off run) | test met; `gain_error` missed by 0.012 % (signoff/pending) |
| R12 | no CI time budget | preset windows (+-12 codes, +-32 for the trim); `make times` prints each bench's CPU time at each corner after the sign-off (scripts/bench_times.py) | see R13 | answered by R13's figures; the 45-minute bar is R13's |
| R13 | CI cost: 146 minutes on 8 cores (888 CPU-minutes), over CI's 120-minute limit | the ramp bench reads the code statically (a DC sweep of the whole generator, benches/ramp_static.py); every channel window ends 4 codes after its hit (8 for the gain bench), the logic moves the next input and raises fin, where the deck stops (tb/channel_seq.sv, benches/channel.py); `.option klu` in the channel decks; the convert bench in three ngspice runs side by side; the measurement tests beside the sign-off; no row, corner, sample or point dropped | 56 minutes in all, 376 CPU-minutes in 80 runs (ramp 102, gain 147, convert 82, comparator 19, servo 17, power 5, noise 3), the longest run 15.4 minutes of wall (convert at tt), `make times` in the clean-clone `.ci/run` of 4256c7d, schematic; the same figures measured with two extra simulations sharing the machine at low priority | open: attempt 1, 56 minutes (clean clone of 4256c7d); attempt 2, 63 minutes and 426 CPU-minutes in 80 runs, the longest 19.0 minutes, with the drawn column in the channel (clean clone of 94b692a: gain 151, ramp 118, convert 104, comparator 22, servo 18); the same circuits and benches again on a clean clone of c34112b: 55 minutes, 376 CPU-minutes in 80 runs (gain 132, convert 98, ramp 95, comparator 21, servo 19), the longest 17.6 minutes; attempt 3, the trim shared between the runs of a corner, measured on a scratch copy and not applied (docs/notes.md item 8); attempt 4, each bench's CPU measured by analysis, the ramp bench's sweep in 1027 points in place of 2943 (taken: 197 against 345 s at tt, 366 against 454 s at ss, DNL within 1.1e-4 LSB, `signoff sim` and scratch copies, schematic generator) and the trim in +-12-code windows (not taken: the trim code moved by 1 at ss and 2 at ff), docs/notes.md items 12 to 15, no CI run; over the 45-minute bar (signoff/pending, ci_time) |
| R14 | `make demo` stopped at its 20-minute limit | the demo converts in one window ended 4 codes after its hit, KLU, and stops at fin; the README says how long it takes | code 615 for +0.1 V in 99 s at tt on one core (`make demo`, schematic, 28 clocks); about a minute of it is ngspice reading the netlist (docs/notes.md, 9) | met |
| R15 | the ramp DNL figure was not trustworthy (a B-source decoder with no breakpoints: single codes 0.87 LSB off at tt, 3.09 in samples) | two methods: the static ramp bench in CI (benches/ramp_static.py, a DC sweep of the whole generator through all 1024 codes) and the transient at the converter's timing with PWL edges and breakpoints, read 25 ns after each 50 ns step (`make ramp-tran`, benches/ramp_tran.sp); both under the tests of benches/ramp_dnl.py | tt, nominal: static 0.00033 LSB, transient 0.0072 LSB, largest per-step difference 0.0071 LSB (`make ramp-tran`, schematic); at the strobes the unit gate moved 10 uV and the cascode gate 13 uV: no dynamic error; in the clean-clone `.ci/run` of 4256c7d, schematic: ramp_dnl 0.00065 LSB worst (ss), 0.165 over 16 samples, swing match 0.437 % worst sample | met; the static bench runs ngspice without signoff's HSPICE-compatibility line (signoff/pending, ramp_startup_file, tool:) |
| R16 | gain falls about 1.7 % per volt; the column's share unmeasured | three drift benches split the shares (`make drift`, docs/crossings.md); the servo's output mirror mended (generator -0.06 to -0.08 % from 1.62 to 1.98 V); the lumped load opens with the measured column; S1/S2's NMOS halves turned off first (lines' drift at ff, 0 C -0.481 to -0.183 %, drift_lines, schematic) | with the schematic column and S1/S2 at 2 x 2.75/0.15 and 2 x 3/0.35, every gain point within +-0.2 % (docs/notes.md, gain error over supply, attempt 4); on the drawn column with S1/S2's PMOS halves at 15/0.6 (for the hold droop): ss 1.62 V 85 C -0.823 %, ss 1.98 V 0 C +0.406 %, ff 1.98 V 85 C +0.410 % (gain bench, extracted, one point at a time; all twelve points in the clean-clone run, README) | open: the PMOS half's input-following charge on the drawn column (signoff/pending, gain_error) |
| R17 | input noise 0.42 mV against 0.45; the generator's part 0.38 mV | the buffers' cascode-gate bias branches bypassed (4 pF on VBPC and VBNC), larger Miller capacitors (docs/notes/buffer.md, 9), then the buffer's first stage three times larger (items 11 to 13; a wider array met the aim but was not adopted) | input noise 0.180 / 0.206 mV at tt (0 / 85 C), 0.194 / 0.215 at ss, under the 0.40 aim; the generator's part 0.119 / 0.131 mV against the preamp's 0.104 / 0.124 at tt, 0.111 / 0.127 against 0.136 / 0.147 at ss (noise bench, drawn column extracted, generator schematic, working tree of 94b692a) | total met; the balance met at ss, not at tt, three attempts recorded (signoff/pending, noise_balance) |
| R18 | the buffer keeps 30 mV of headroom at ff | the buffer at the crossing ff, 1.62 V, 85 C (`make crossings`) | phase margin 64.2 deg, one-LSB settling 9.3 ns, loop gain 69.8 dB, headroom 32 mV there (buffer bench, docs/crossings.md, schematic, first-cut buffer); with the larger first stage 72.4 deg and 14.2 ns there (docs/crossings.md) | met: it settles |
| R19 | project files spoke of people; the README's table came from another commit's run | reworded (benches/noise.sp, docs/notes/ramp.md, docs/notes/column.md, this table); the README's tables are the clean-clone `.ci/run` of 4256c7d, schematic and say so | no such word left (grep over the project) | fixed |
| R20 | the sampled transfer bows at ss (small-signal gain about 3 % under the trim's chord, convert bench, drawn column) | the sampling bench splits the column's own mechanisms (benches/sampling.sp, bench "sampling", no row; tests/test_sampling_bench.py): tracking memory, the sampled difference and the compare phase; S1/S2's PMOS halves 12/0.55 in place of 15/0.6, drawn (docs/notes/sampling.md); the convert bench split in the channel on scratch copies (the window start, ideal switches in the lumped columns); then 32 pF of MIM on each ramp line and R_S at 86 units (docs/notes.md item 17) | the column alone: tracking memory under 0.002 %, compare phase under 0.01 LSB, the PMOS halves' bow 0.43 LSB at most (ss, extracted); in the channel at tt the other 63 columns' switch charge on the shared lines made the compression (about 4.8 % of gain: span 963 codes with ideal lumped switches, 919 with real ones; the window start not a cause); R7 and the droop in R7's row and hold_droop. CI_R20 | open: the bar's eight inputs within 2 LSB missed at ff (2.4) and four gain points at 0.31 to 0.34 % against its +-0.3 % (signoff/pending, review_r20_transfer); the specification's gain_error and eight_inputs and review R2 and R4 met |
| R21 | the sample remembers the previous one (tracking time constant about 10 ns at ss against 75 ns of tracking) | TS high for 125 ns, clock 0 rising to clock 2 falling (rtl/adc_ctrl.sv; a conversion is still 1026 clocks); the tracking bench (benches/tracking.sp, `review_r21_tracking`): a full-scale sample after the opposite one, the top plates' difference 1 ns before TS falls against the input, at most 0.1 LSB | CI_R21; on a scratch copy with 75 ns of tracking the same bench read 1.176 LSB at ss (docs/notes.md item 16) | met at every corner |
| R22 | offset margin: comparator_offset_sigma 2.97 mV at ss on the drawn column, and the split by device over 2.2 mV | the preamp's stage-1 loads 75/0.75 and 37.5/0.75, stage-2 loads 28/0.7 and 14/0.7, tails at 40 and 20 uA, drawn (docs/notes/column.md items 21 and 22; 90/0.9, 80/1.6, 120/1.2 and standard loads tried) | CI_R22; the split by device not run on the applied sizing, estimated about 2.3 mV from docs/notes/column.md item 21's shares | row met; the split by device at most 2.2 mV not shown (signoff/pending, review_r22_offset_split) |
| R23 | the review table's figures came from runs other than the README's | every figure of R1 to R25 below that a CI bench makes is from the clean-clone run that the README's table comes from; figures that CI does not make name their own run; the listed miss of the measurement tests is re-listed as what it is (tests/test_column_benches.py: the switch bench's added-capacitor case, xfail; the comparator's two sampled-input cases plain tests again) | this table | fixed |
| R24 | CI time: 53 minutes on 8 cores, 359 CPU-minutes, against the 45-minute bar, with the model and the flow still to come | the ramp bench's sweep in one step a code (1027 points in place of 2943); the trim in +-12-code windows measured and not taken (it moved the trim code by 1 at ss and 2 at ff); the trim shared between benches not applied (benches share no results) | CI_R24 | open: over 200 CPU-minutes (signoff/pending, ci_time) |
| R25 | the latch's reset did not force COMP low (COMP followed SA while RST was high) | COMP = NOR(QB, RST) in spice/latch.sp, drawn; tests/test_latch_reset.py (spice/latch.sp alone at tt): COMP stays low under RST through three decisions, and once RST falls it follows decisions of both signs, in both orders; the earlier output stage, edited into a copy, lets COMP follow the core under RST (the test's reading sees it) | 3 passed (`python3 -m pytest -q tests/test_latch_reset.py`, schematic latch) | fixed |
| redraw | the preamp's gates and stage-1 outputs not drawn alike (GP 33.2 fF to VSS against GN 20.7; A1P and A1N 2.9 fF apart) | layout/column.py draws GP/GN and A1P/A1N as mirror images with the same neighbours; scripts/pair_caps.py prints a pair's extracted capacitances side by side (docs/notes/column.md item 24) | GP/GN 46.09 / 46.11 fF in all, A1P/A1N 70.39 / 69.67 fF (scripts/pair_caps.py on the column's extraction); CI_REDRAW | fixed |
| case 1 | TS from a falling-edge register gives 50 ns of sampling | TS = a rising-edge register (clock 0) OR a falling-edge one (clock 0 falling to clock 1 falling): high from 0 to 75 ns, glitch-free (rtl/adc_ctrl.sv; since review R21 it runs to clock 2 falling, 125 ns); the convert bench samples each +-input right after its opposite's full sample | TS rose at 51.6 ns and fell at 127.3 ns for a clock 0 at 50 ns (logic-only d_cosim deck, scratch); eight inputs within 0.8 LSB at tt in that order (convert bench, tt) | fixed |
| case 2 | trim range centred on a ratio that counts the preamp gates | a_nom from the top-plate capacitance without the gates (0.985), the ratio built from it; the trim code must lie in 8 to 56 | trim code 35 at tt (convert bench, tt) | fixed at tt |
