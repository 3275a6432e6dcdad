# The column's sampled transfer (review R20)

Finding R20: on the drawn column extracted, the convert bench at ss read -0.4/-0.3/-0.2/-0.1 V as
-408/-303/-201/-98 and +0.1..+0.4 V as 100/202/305/408 about the zero code (102.4 a step, the trim's
two points at +-0.45 V): the small-signal gain about 3 % under the trim's chord. Three mechanisms
were named: (1) the tracking memory, (2) the channel charge of S1/S2's lvt PMOS halves, which open
last and conduct only above about 0.6 to 0.7 V at ss, (3) the compare phase, where the top plates
move against voltage-dependent capacitance.

## The bench (benches/sampling.sp, [[bench]] "sampling", no row)

Nine inputs -0.45..+0.45 V, each on its own column, at the product's timing (previous sample 0 V,
125 ns of tracking) and with long tracking (no memory). Readings (its header has the details):

- h: TOPP - TOPN on the plateau after TS falls (S1/S2 open, S5/S6 not yet joining the plates to the
  preamp gates): the sampled difference (mechanisms 1 and 2). The plateau's end is found on the run
  (the highest plate starts to fall as S5 joins it to GP at VCM); h is read 0.6 ns before it.
- x: the ramp differential at which TOPP = TOPN, found by a bench-side integrator on the ramps
  after the join: the column's transfer before the trim; x against h is the compare phase's own bow
  (mechanism 3).
- gain, bow_lsb, zero_gain_pct (h), the same on the long-tracking columns, memory_pct, xgain,
  xbow_lsb, xzero_gain_pct, cbow_lsb, a_zero and a_spread_pct (the joined plates' attenuation of
  a ramp step), t_read_ns (where the plateau was read).

The first version of the deck (written earlier, never run) did not run: `gtr` (its name for the long
tracking gain) is a comparison operator in ngspice's control language (docs/notes/column.md item 11,
traps); renamed. It also read h at 425 ns, after S5/S6 had joined the plates to the preamp gates:
that reading carried the join's voltage-dependent charge sharing (about 9.7 LSB of bow at ss) which
the crossing does not see (cbow 9.3 LSB, xbow 0.48 LSB, `signoff sim ... sampling --corner ss
--schematic`); h now comes from the plateau before the join, and the joined reading only feeds a.

The figures carry about 0.03 to 0.05 LSB of the solver's tolerance (reltol 1e-4 of about 0.45 V):
two runs of one size, one through signoff and one a scratch copy of its deck, read xbow 0.342 and
0.324 LSB at ss.

Tests: tests/test_sampling_bench.py runs the deck on a stand-in column of ideal switches and linear
capacitors (tests/cases/sampling/column_standin.sp): zero bow and gain 0.98 (a = 1/1.2); a cubic
map of known bow (3.50 / 3.65 LSB) in both signs; a slow switch whose memory the bench must read;
and three garbled cases that must end with status 1 and print no figure (top plates missing, no
crossing, no plateau). Seven decks, 1.5 s in all (`python3 -m pytest tests/test_sampling_bench.py`).

## The mechanisms, per corner, before the change (S1/S2 PMOS halves 15/0.6)

`signoff sim signoff/skydualramp.toml sampling --corner C [--schematic] -j 1 --out build/smp_C[_sch]`
(schematic: spice/*.sp as signoff supplies them, wire-load estimates dropped; extracted: the drawn
column, capacitance extraction):

| corner | netlist | gain (h/V) | bow_lsb | zero_gain_pct | memory_pct | xgain (x/V) | xbow_lsb | xzero_gain_pct | cbow_lsb | a_zero | t_read_ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 1.02255 | 0.043 | +0.033 | +0.0007 | 1.03649 | 0.042 | +0.032 | 0.001 | 0.807 | 1.84 |
| ss | schematic | 1.01330 | 0.475 | -0.301 | -0.0005 | 1.02639 | 0.479 | -0.298 | 0.004 | 0.826 | 2.84 |
| ff | schematic | 1.03706 | 0.480 | +0.271 | +0.0004 | 1.05201 | 0.480 | +0.270 | 0.001 | 0.787 | 1.40 |
| tt | extracted | 1.02175 | 0.169 | +0.025 | -0.0002 | 1.06217 | 0.165 | +0.023 | 0.005 | 0.762 | 5.57 |
| ss | extracted | 1.01245 | 0.593 | -0.294 | -0.0010 | 1.04859 | 0.599 | -0.297 | 0.007 | 0.785 | 8.70 |
| ff | extracted | 1.03594 | 0.556 | +0.276 | -0.0001 | 1.08157 | 0.553 | +0.273 | 0.004 | 0.739 | 2.03 |

What it says:
- (1) the tracking memory is gone: memory_pct under 0.002 % everywhere (0.002 LSB at full scale).
- (3) the compare phase adds no bow of its own at the crossing: cbow under 0.01 LSB. The joined
  plates' attenuation a varies 11 to 14 % over the inputs, but at the crossing both plates stand at
  the same voltage, so that voltage-dependent charge cancels between the sides.
- (2) the sampled difference carries the whole bow: bow_lsb equals xbow_lsb at every corner. The
  switches' charge raises the gain by 1.2 to 3.7 % (gain above 1); the bow is 0.5 to 0.6 LSB at ss
  and ff with opposite signs (small-signal gain at 0 V under the chord at ss, over it at ff), 0.04
  to 0.17 LSB at tt.
- The static column bow (0.6 LSB at ss, extracted) is far under what the convert bench reads at ss
  (-0.1 V at -98 against -102.4: about 4 LSB). Most of the convert bench's bow is not in the column's
  static transfer; not found here (not run: the convert bench, the ramp's transfer at the converter's
  timing with this column).
- The drawn column's plateau (t_read_ns 8.70 at ss against 2.84 on the schematic) shows S5/S6 joining
  later on the extracted netlist; not looked into.

Sampling gain for the model (x per input volt, the crossing's ramp differential against the input
before the trim, drawn column extracted, 15/0.6): tt 1.0622, ss 1.0486, ff 1.0816; h per volt (the
sampled difference alone): 1.0218, 1.0125, 1.0359.

## Attempts on mechanism 2

All scratch runs (the deck that signoff wrote, run again with ngspice in /tmp with a changed sampler
or a changed S1/S2 PMOS size in the netlist; one thread a run). "sch+w" is the schematic with the
wire-load estimates kept (spice/sampler.sp, preamp, latch, column concatenated), whose 15/0.6 base
reads xbow 0.480 at ss and 0.507 at ff. Ron is the switch bench at ss (row R7, <= 3 kohm); droop is
the switch bench at ff, 1.62 V (row hold_droop, <= 0.1 LSB), both on the drawn column's extracted
netlist with the PMOS halves' W, L, areas and perimeters edited (the wiring stays that of 15/0.6).

| attempt | change | netlist (bow) | xbow_lsb ss / ff | other | result |
|---|---|---|---|---|---|
| a | half-size dummy PMOS (7.5/0.6, source = drain = top plate) on each plate, gate NOT(S12B): closes after the main half opens | sch+w | 0.471 / not run | plate bow (h) 0.084 LSB but cbow 0.555: the dummy's channel charge stays on the isolated node and the compare phase gives it back | no gain, as the analysis said |
| b | order reversed: S12B = NAND(TS, D2) (pull-ups 3/0.15, pull-downs 2/0.15) on the PMOS halves, S12 = NOT(S12B) (2/0.15, 1/0.15) on the NMOS halves | sch+w | 0.533 / not run | one inverter (about 0.2 ns) between the openings: the NMOS's Ron at high inputs (Vgs - Vt under 0.2 V at ss) leaves the PMOS's charge on the plate | worse |
| d | slow PMOS gate edge (S12B pull-up 0.42/0.5) | sch+w | 0.659 / not run | | worse |
| e | fast PMOS gate edge (S12B pull-up 6/0.15; 12/0.15) | sch+w | 0.478; 0.486 / not run | already the fast regime | no change |
| c | PMOS 10/0.6; 8/0.6; 6/0.6 | extracted | not run | Ron 3.53; 4.23; 5.36 kohm | R7 missed |
| c | NMOS 2 x 6/0.15, PMOS 10/0.6 | extracted | not run | Ron 3.37 kohm | R7 missed |
| c | PMOS 12.5/0.5 | sch+w | 0.251 / 0.348 | Ron 2.36, droop 0.132 | droop missed |
| c | PMOS 11.25/0.45 | sch+w | 0.153 / 0.249 | Ron 2.20, droop 0.227 | droop missed |
| c | PMOS 12/0.5; 11/0.5 | | not run | Ron 2.44; 2.61, droop 0.128; 0.121 | droop missed |
| c | PMOS 14/0.55 | | not run | Ron 2.44, droop 0.091 | rows met |
| c | PMOS 13/0.55 | schematic | 0.343 / 0.373 | Ron 2.58, droop 0.086 | rows met |
| c | PMOS 12/0.55 | schematic | 0.324 / 0.343 | Ron 2.75, droop 0.082; droop at ff 1.98 V 0.0042 | rows met: applied |
| c | NMOS 2 x 6/0.15 with PMOS 12/0.55 | schematic | 0.327 / 0.402 | not run | worse at ff |
| c | NMOS 2 x 6/0.15 with PMOS 11/0.55 | | not run | Ron 2.81, droop 0.089 | rows met, thinner margins; bow not run |

At a fixed Ron the PMOS's channel charge goes as L^2 (W/L fixed, W*L down), and shorter L lowers Ron
further (12.5/0.5: 2.36 kohm against 2.54 for 15/0.6); the limit is the hold droop, whose PMOS part
(the high plate's leak from VIP in hold) rises steeply below L = 0.55. With L = 0.6 kept, a narrower
PMOS misses R7 at once (the Ron peak near 0.86 V is the PMOS's).

## Applied: S1/S2's PMOS halves 12/0.55 (was 15/0.6), one finger each

spice/sampler.sp (xs1p, xs2p: lvt pfet w=12 l=0.55 ad=as=3.48 pd=ps=24.58) and its 63-fold copy in
spice/column_load.sp. The layout (layout/column.py) still draws 15/0.6: until it is redrawn the
drawn column's LVS against build/lvs/column.sp fails, and no extracted figure of 12/0.55 exists;
the extracted figures below come from the 15/0.6 extraction with the device sizes edited.

Runs after the change (schematic: `signoff sim signoff/skydualramp.toml BENCH --corner C --schematic
-j 1 --out build/...`, with build/lvs/column.sp rebuilt by `make build/lvs/column.sp`; the sampling
rows are those of the final deck, build/fin_smp_C_sch, the same figures to the digits shown as a
run of the deck before its plateau guard was added; "extracted, sizes edited" is the deck that
signoff wrote for the drawn column, run again with S1/S2's PMOS halves edited to 12/0.55 in its
netlist):

| bench | figure | tt | ss | ff | before (15/0.6) |
|---|---|---|---|---|---|
| sampling, schematic | gain (h/V) | 1.01820 | 1.01103 | 1.02906 | 1.02255 / 1.01330 / 1.03706 |
| sampling, schematic | bow_lsb | 0.064 | 0.351 | 0.346 | 0.043 / 0.475 / 0.480 |
| sampling, schematic | zero_gain_pct | +0.039 | -0.213 | +0.192 | +0.033 / -0.301 / +0.271 |
| sampling, schematic | memory_pct | +0.0008 | +0.0007 | +0.0002 | |
| sampling, schematic | xgain (x/V) | 1.03085 | 1.02283 | 1.04260 | 1.03649 / 1.02639 / 1.05201 |
| sampling, schematic | xbow_lsb | 0.062 | 0.342 | 0.344 | 0.042 / 0.479 / 0.480 |
| sampling, schematic | cbow_lsb | 0.002 | 0.053 | 0.002 | 0.001 / 0.004 / 0.001 |
| switch, schematic | ron_max_kohm (R7 at ss) | | 2.729 | | 2.540 |
| switch, schematic | droop_abs_lsb at 1.62 / 1.98 V | | | 0.056 / 0.005 | 0.037 / 0.005 |
| switch, extracted, sizes edited | ron_max_kohm | | 2.754 | | 2.540 (extracted) |
| switch, extracted, sizes edited | droop_abs_lsb at 1.62 / 1.98 V | | | 0.082 / 0.004 | 0.067 / 0.006 (extracted) |
| tracking, schematic | tracking_error_lsb | 0.0004 | 0.0049 | 0 | |
| tracking, extracted, sizes edited | tracking_error_lsb | 0.0008 | 0.0097 | 0.0003 | 0.0009 / 0.0093 / 0.0002 (extracted) |

The sampling bench on the drawn column's extracted netlist with S1/S2's PMOS halves edited to
12/0.55 (the decks of build/smp_C, run again with the edit; the wiring and junction parasitics as
extracted for 15/0.6):

| corner | gain (h/V) | bow_lsb | zero_gain_pct | xgain (x/V) | xbow_lsb | xzero_gain_pct | cbow_lsb | t_read_ns | xbow_lsb before (15/0.6, extracted) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.01758 | 0.155 | +0.038 | 1.05654 | 0.154 | +0.038 | 0.006 | 5.59 | 0.165 |
| ss | 1.01033 | 0.426 | -0.202 | 1.04514 | 0.427 | -0.204 | 0.003 | 8.59 | 0.599 |
| ff | 1.02836 | 0.422 | +0.205 | 1.07234 | 0.416 | +0.202 | 0.006 | 2.04 | 0.553 |

Sampling gain for the model with 12/0.55 (x per input volt before the trim; extracted netlist with
the sizes edited): tt 1.0565, ss 1.0451, ff 1.0723; h per volt 1.0176, 1.0103, 1.0284. Schematic:
x per volt 1.0309, 1.0228, 1.0426.

The bench's aim (bow_lsb and xbow_lsb well under 1 LSB at every corner) was met before the change
too (0.60 LSB at most, extracted); with 12/0.55 the largest is 0.43 LSB (ss, extracted, sizes
edited). The static bow at 0.1 V that the change removes is about 0.1 to 0.15 LSB at ss: the change
alone cannot bring the convert bench's -98 at -0.1 V to within 2 LSB of -102.4.

The layout was then redrawn with 12/0.55 (layout/column.py) and the converter run on it (drawn
column extracted, the stage-1 loads of the preamp at 90/0.9 at ss and 75/0.75 at tt and ff,
docs/notes/column.md item 22; `signoff sim signoff/skydualramp.toml convert --corner C`): the
eight inputs about the zero code, against 102.4, 204.8, 307.2 and 409.6:

| corner | -0.4 | -0.3 | -0.2 | -0.1 | +0.1 | +0.2 | +0.3 | +0.4 | eight_inputs, LSB | -0.49 V, LSB |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -410 | -306 | -203 | -101 | 100 | 202 | 305 | 409 | 2.8 | -0.24 |
| ss | -409 | -305 | -201 | -99 | 99 | 201 | 304 | 408 | 3.8 | -1.24 |
| ff | -411 | -308 | -204 | -103 | 101 | 203 | 307 | 410 | 1.8 | -3.24 |

(before, 15/0.6 and the 75 ns tracking: ss -408 / -303 / -201 / -98 and 100 / 202 / 305 / 408,
eight_inputs 4.4 LSB). At ss the transfer is now symmetric about the zero code but still reads
about 3 to 4 codes short at +-0.1 to +-0.3 V and 1 to 2 short at +-0.4 V, between the trim's two
points at +-0.45 V: a compression of the small-signal gain by about 3 %, where this bench puts
0.3 to 0.4 LSB of bow in the single column's own transfer. So most of review R20's compression is
not in the column on ideal lines.

**The split in the channel (convert bench at tt, drawn column extracted, trim code 30, span 919).**
Each run below is `signoff sim signoff/skydualramp.toml convert --corner tt -j 1` on a scratch copy
of eaf008d whose convert bench also printed each input's located crossing (the strobes' difference
fitted about the crossing, as the trim reads it) less the zero run's, against v/LSB. The odd part,
(e(v) - e(-v))/2 less the chord through +-0.45 V, is the compression about the zero code; the even
part is the rest.

| run | odd part at 0.1 / 0.2 / 0.3 / 0.4 V, LSB | even part, LSB | trim code, span |
|---|---|---|---|
| as committed | -1.62 / -2.30 / -0.99 / -0.11 | +0.3 to +1.07 | 30, 919 |
| the eight inputs' windows started 32 codes before the crossing | -1.67 / -2.53 / -1.72 / -0.51 | | 30, 919 |
| the 63 lumped columns' S1/S2 as ideal switches (no channel charge), trim held at 63 | +0.27 / +0.23 / +0.65 / +0.21 | +0.44 to +1.05 | 63 (held) |
| the same, trim searched | | | 30 and 993 read 963 apart: the formula's code 68, out of range |
| 32 pF to VSS on each ramp line at the columns' end | not read | | 61, 955 |

So the compression comes from the other 63 columns: as their switches open, the channel charge of
their NMOS halves kicks the shared ramp lines through their plates, and the measured column, whose
PMOS half is still closed for part of the input range, takes Cs times the lines' kick into its
sample. The kick follows the columns' common input, non-linearly (the PMOS halves conduct over part
of the swing), and it costs about 4.8 % of gain at tt, 1.8 V (963 codes of span against 919), which
the trim takes back at its own supply and temperature only. The window start is not the cause. A
line capacitor of 32 pF (ideal, scratch) took back about 82 % of that gain (span 955).

What this means beyond the rows: one column's sample depends on the other columns' inputs. Measured
on scratch copies of the convert bench at tt whose 63 lumped columns sample 0 V throughout while the
measured column converts the eight inputs, the trim held at the code that the unchanged bench found
(drawn column extracted):

| circuit | trim code | -0.4 | -0.3 | -0.2 | -0.1 | +0.1 | +0.2 | +0.3 | +0.4 | +-0.45 |
|---|---|---|---|---|---|---|---|---|---|---|
| before the line capacitors, others at the same input (as committed) | 30 | -410 | -306 | -203 | -101 | 100 | 202 | 305 | 409 | |
| before, others at 0 V (+-32-code windows) | 30 | -426 | -320 | -213 | -107 | 106 | 213 | 319 | 425 | -480 / 478 |
| with the line capacitors, others at the same input | 33 | -410 | -307 | -205 | -102 | 102 | 204 | 307 | 409 | -461 / 460 |
| with, others at 0 V | 33 | -412 | -309 | -206 | -103 | 103 | 206 | 309 | 412 | -464 / 463 |

Before, a column at +-0.4 V read 16 codes apart between the two scenes (about 4 % of the 0.4 V
between the other columns' inputs); with the line capacitors 2 to 3 codes (about 0.7 %). With the
other columns at 0 V and before the capacitors, -0.49 V ran past code 0. No row of the
specification reads this; it stays in signoff/pending (column_crosstalk).

A bottom-plate switch (an NMOS between each ramp line and its plates, opened first on TS falling,
closed again after S1/S2) was tried on a scratch copy of the schematic column and of the lumped
load: trim code 45, span 937, against 46 and 938 without it, so as drawn there it did not take the
kick out; its timing against the PMOS halves' opening was not examined. It would need the column
redrawn.

**The mend: line capacitors.** 32 pF of MIM on each ramp line at the columns (16 x cap_mim_m3_1
31.5 x 31.5; scripts/gen_channel.py) hold the lines through the kick; R_S at 86 units in place of
89 gives the larger step that the channel then needs at trim code 32 (docs/notes.md item 17). The
convert bench on the drawn column, extracted (`signoff sim signoff/skydualramp.toml convert
--corner tt` and `--corner ss,ff`), about the zero code against 102.4, 204.8, 307.2 and 409.6:

| corner | trim code | -0.4 | -0.3 | -0.2 | -0.1 | +0.1 | +0.2 | +0.3 | +0.4 | eight_inputs, LSB | -0.49 V, LSB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 33 | -410 | -307 | -205 | -102 | 102 | 204 | 307 | 409 | 0.8 | -0.24 |
| ss | 26 | -410 | -307 | -204 | -102 | 102 | 204 | 307 | 409 | 0.8 | -1.24 |
| ff | 40 | -412 | -309 | -206 | -103 | 102 | 205 | 308 | 411 | 2.4 | -2.24 |

The compression about zero is gone at tt and ss. At ff the negative side reads about 2 codes long
against the positive (an even part), which leaves eight_inputs at 2.4 LSB, over review R20's 2.
The gain points are in docs/notes.md (gain error over supply, attempt 9).

Review R20's bar (eight inputs within 2 LSB, every gain point within +-0.3 %) is not met in full:
eight_inputs 2.4 LSB at ff, and four of the twelve gain points between 0.31 and 0.34 % (signoff/pending,
review_r20_transfer); the specification's rows (gain within +-0.4 %, eight inputs within 4 LSB) and
review R2 and R4 are met.
