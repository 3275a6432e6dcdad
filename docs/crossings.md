# The blocks at the specification's crossings, and the gain's drift over supply

The locked table runs tt, ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 85 C, low R and C). The
specification's ranges allow more: `benches/crossings.toml` (outside signoff/, so CI never runs it;
it includes nothing locked) adds three crossings and runs each block's shortest bench there:

| name | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 85 C | low |
| ss_lowrc | ss | 1.62 V | 0 C | low (passives against the transistors) |
| ff_highrc | ff | 1.98 V | 85 C | high (passives against the transistors) |

Every figure below is schematic (no block is drawn), from `make crossings`, which runs
`signoff sim benches/crossings.toml buffer servo switch comparator noise --corner ff_lowv_hot,ss_lowrc,ff_highrc -j 2 --out build/crossings`
(the comparator without mismatch samples: the file has no rows), and the figures read from each
run's log (build/crossings/spec/BENCH/CORNER/run.log). Limits are the specification's rows and the
project's own (signoff/skydualramp.toml); a row held at one corner in the sign-off is shown here
for comparison only.

| bench | figure | ff_lowv_hot | ss_lowrc | ff_highrc | unit | row and limit |
|---|---|---|---|---|---|---|
| buffer | pm_deg | 64.17 | 62.88 | 68.93 | deg | buffer_phase_margin: at least 55 |
| buffer | settle_ns | 9.264 | 8.237 | 10.45 | ns | buffer_settling: at most 20 |
| buffer | jump_settle_ns | 26.29 | 24.74 | 31.81 | ns | review_r2_jump_settling: at most 175 |
| buffer | kick_settle_ns | 52.42 | 52.71 | 53.83 | ns | review_r5_kick_settling: at most 75 |
| buffer | headroom_mv | 32.05 | 51.83 | 29.97 | mV | review_r6_headroom_buffer: at least 50 (held at ss) |
| buffer | gain_db | 69.78 | 73.73 | 71.02 | dB |  |
| servo | pm_deg | 76.01 | 78.14 | 76.79 | deg | servo_phase_margin: at least 55 |
| servo | startup_us | 3.46 | 3.578 | 4.222 | us | servo_startup: at most 10 |
| servo | trim_step_pct | 0.1306 | 0.1302 | 0.1307 | % | trim_step: at most 0.25 |
| servo | headroom_mv | 149.7 | 70.92 | 151.5 | mV | (review R6 held at ss) |
| servo | servo_dc_loop_gain | 302.4 | 146.7 | 318.6 |  |  |
| switch | ron_max_kohm | 1.271 | 2.735 | 0.7523 | kohm | review_r7_switch_resistance: at most 3 (held at ss) |
| switch | droop_abs_lsb | 3.089 | 0.000512 | 0.001843 | LSB | hold_droop: at most 0.1 (held at ff, 1.62 and 1.98 V) |
| switch | cp_ff | 22.71 | 19.36 | 17.73 | fF |  |
| comparator | resolve_ns | 9.556 | 9.972 | 9.421 | ns | comparator_resolve: at most 12 (held at ss, 30 samples) |
| comparator | headroom_mv | 145.8 | 118.3 | 146.9 | mV | review_r6_headroom_column: at least 50 (held at ss) |
| noise | input_mv | 0.3249 | 0.2836 | 0.3002 | mV rms | input_noise: at most 0.45 (held at tt, ss) |
| noise | ramps_mv | 0.2682 | 0.2124 | 0.2535 | mV rms | (the generator's part) |
| noise | preamp_mv | 0.149 | 0.1631 | 0.1313 | mV rms | (the column's preamp) |

The buffer's rows above are of its first cut. With the larger first stage of docs/notes/buffer.md
item 11 (`signoff sim benches/crossings.toml buffer --corner ff_lowv_hot,ss_lowrc,ff_highrc`,
schematic): pm_deg 72.4 / 71.0 / 77.2, settle_ns 14.2 / 13.2 / 15.7, kick_settle_ns 55.2 / 49.8 /
62.9 at ff_lowv_hot / ss_lowrc / ff_highrc; the other benches' rows were not run again.

## The runs on fd7781e (S1/S2 12/0.55, the preamp of docs/notes/column.md item 22, the ramp lines' capacitors)

`make crossings` and `make drift` on a worktree of fd7781e (the circuit of the README's clean-clone
run), on a machine shared with one other simulation. These configurations list no layout, so the
column here is the schematic (sampler, preamp and latch with their wire-load estimates); the locked
benches hold the drawn column extracted. The other tables of this file are of earlier circuits, as they say.

| bench | figure | ff_lowv_hot | ss_lowrc | ff_highrc | unit | row and limit |
|---|---|---|---|---|---|---|
| buffer | pm_deg | 66.82 | 63.32 | 72.77 | deg | buffer_phase_margin: at least 55 |
| buffer | settle_ns | 14.81 | 13.61 | 16.41 | ns | buffer_settling: at most 20 |
| buffer | jump_settle_ns | 49.52 | 41.49 | 57.24 | ns | review_r2_jump_settling: at most 175 |
| buffer | kick_settle_ns | 65.31 | 49.13 | 64.13 | ns | review_r5_kick_settling: at most 75 |
| buffer | headroom_mv | 36.24 | 54.24 | 34.51 | mV | review_r6_headroom_buffer: at least 50 (held at ss) |
| buffer | gain_db | 68.62 | 77.60 | 70.57 | dB |  |
| servo | pm_deg | 76.71 | 78.83 | 77.63 | deg | servo_phase_margin: at least 55 |
| servo | startup_us | 3.377 | 3.497 | 4.119 | us | servo_startup: at most 10 |
| servo | trim_step_pct | 0.1306 | 0.1302 | 0.1307 | % | trim_step: at most 0.25 |
| servo | headroom_mv | 152.4 | 65.64 | 154.3 | mV | (review R6 held at ss) |
| switch | ron_max_kohm | 1.059 | 2.729 | 0.5492 | kohm | review_r7_switch_resistance: at most 3 (held at ss) |
| switch | droop_abs_lsb | 0.0585 | 0 | 0.0041 | LSB | hold_droop: at most 0.1 (held at ff, 1.62 and 1.98 V) |
| switch | cp_ff | 97.80 | 207.7 | 97.58 | fF | (Cp as the converter sees it, the switches' input-dependent charge included) |
| comparator | resolve_ns | 9.576 | 10.01 | 9.434 | ns | comparator_resolve: at most 12 (held at ss, 30 samples) |
| comparator | headroom_mv | 153.5 | 118.1 | 154.6 | mV | review_r6_headroom_column: at least 50 (held at ss) |
| noise | input_mv | 0.2207 | 0.2154 | 0.2040 | mV rms | input_noise: at most 0.45 (held at tt, ss) |
| noise | ramps_mv | 0.1386 | 0.1171 | 0.1381 | mV rms | (the generator's part) |
| noise | preamp_mv | 0.1344 | 0.1548 | 0.1178 | mV rms | (the column's preamp) |

Every row's limit holds at the three crossings. The buffer's phase margin at ss with low R and C
is 63.3 deg with the line capacitors in its load (71.0 before them, with the larger first stage); the hold droop at ff, 1.62 V,
85 C is 0.058 LSB (3.09 before S3/S4 became NMOS only, item 2 below).

The drift benches, the same worktree (`make drift`; schematic; each figure the converter's gain
change from 1.62 to 1.98 V that the part gives):

| corner, temperature | generator (drift_ramp) | column alone (drift_column) | sampling with the 63 on the lines (drift_lines) | line kick at 1.62 / 1.98 V (mV per V of input) | column alone: ramp volts per input volt at 1.62 V |
|---|---|---|---|---|---|
| tt, 0 C | -0.075 % | -0.348 % | -0.355 % | 29.1 / 23.7 | 1.0358 |
| tt, 85 C | -0.063 % | -0.318 % | -0.314 % | 40.7 / 36.1 | 1.0437 |
| ss, 0 C | -0.085 % | -0.251 % | -0.249 % | 18.9 / 15.2 | 1.0273 |
| ss, 85 C | -0.073 % | -0.305 % | -0.293 % | 30.8 / 26.3 | 1.0350 |
| ff, 0 C | -0.068 % | -0.433 % | -0.428 % | 40.8 / 34.5 | 1.0468 |
| ff, 85 C | -0.061 % | -0.293 % | -0.283 % | 50.2 / 46.3 | 1.0534 |

With the line capacitors the lines' kick is 15 to 50 mV per volt of input 1 ns after TS falls
(43 to 62 before, at 1.62 V), and the sampling with the 63 others on the lines drifts as the column
alone does: the supply drift that is left is the column's own (-0.25 to -0.43 %), where the
earlier switch (2 x 3/0.35 PMOS) drifted by -0.02 to +0.06 %. The last column is the column's
temperature share: the ramp volts per input volt rise by 0.76 % at tt, 0.75 % at ss and 0.63 % at
ff from 0 to 85 C, so the column alone makes the converter's gain rise with temperature, which is
most of what the gain bench reads (docs/notes.md, gain error over supply, attempt 9).

## What the crossings found, and what was done

1. **Buffer phase margin at ss transistors with low R and C: 53.1 deg** (ramping load, IN = 0.1 V;
   the row asks 55 at every corner). Cause: the low-C corner takes about 10 % off the load and the
   Miller capacitors, and the ss output stage's pole sits lowest; the unity-gain frequency rose to
   63 MHz. Fix (spice/ramp_buffer.sp): Miller capacitors from 20 x 20 to 23 x 23 um (0.84 to 1.09
   pF): 62.9 deg there; at the locked corners 66.7 (tt), 67.0 (ss), 64.9 (ff) deg, one-LSB settling
   9.2 / 9.7 / 8.9 ns (row 20), kick 49 / 63 / 47 ns (row 75), jump 27 / 30 / 25 ns (row 175)
   (buffer bench, `signoff sim signoff/skydualramp.toml buffer --corner C`). Not kept as a row: no
   locked corner has ss with low R and C, and a corner added to the configuration would run every
   locked row there (the channel benches too); it stays in `make crossings` (63.3 deg there on fd7781e,
   above).
2. **Hold droop at ff, 1.62 V, 85 C: 3.09 LSB** (switch bench, 1.3 V and 0.3 V sampled, 51.3 us;
   0.0018 LSB at 1.98 V). Cause: in hold, S5 joins the preamp gate GP to the top plate at 1.3 V, and
   S3's lvt PMOS (gate at VDD = 1.62 V, drain on VCM = 0.8 V) is off by only 0.32 V: about 60 pA hot.
   A scratch copy of the switch deck at that crossing with S3, S4 as NMOS only read 0.0079 LSB. The
   sampler is not changed here; the case is kept as the row hold_droop (ff, at 1.62 V and 1.98 V),
   listed in signoff/pending until the sampler's S3/S4 change lands.
3. **Servo headroom at ff with high R and C: 38.6 mV** (servo bench, first crossings run; the rule
   of review R6 is at ss, where it read 104.6 mV). It was the diode side's cascode of the output
   mirror, whose Vds is Vgs(cascode) - I_REF * R_N, smallest hot and fast. The output mirror was
   then changed for the gain's drift (below: standard-Vt units, R_N from 0.25 V to 0.1 V), which
   gives that cascode about 0.3 V: 151.5 mV (table above, after the change).

The table is from the final circuit (the crossings run after the fixes: about 13.4 CPU-minutes in
all, 7 minutes on two cores; the servo bench is most of it, about 3.5 minutes a corner). The first
run, before fixes 1 and 3, read the buffer's phase margin 53.1 / 61.0 / 65.8 deg and the servo's
headroom 50.4 / 70.9 / 38.6 mV at ff_lowv_hot / ss_lowrc / ff_highrc. The comparator bench here
has no mismatch (nominal devices); its 30-sample rows stay at ss in the sign-off.

## The gain's drift over supply (review R16): three short benches

The gain bench (`signoff sim signoff/skydualramp.toml gain`, about 9 CPU-minutes a point) reads the
whole channel. Three short decks, in the same file, split the drift from 1.62 to 1.98 V; each prints
the converter's gain change that its part gives, at the run's temperature (`make drift` runs them at
tt, ss, ff, 0 and 85 C):

- `drift_ramp` (benches/drift_ramp.sp): the whole generator (servo, array, both buffers) at trim 32,
  solved at DC at codes 0 and 1023 at both supplies; the buffered lines' full swing.
  About 25 s a corner.
- `drift_column` (benches/drift_column.sp): three columns on ideal ramp sources through the line,
  sampling -0.4, 0 and +0.4 V; the ramp level where the top plates cross. About 10 s.
- `drift_lines` (benches/drift_lines.sp): one column and the 63 lumped columns sampling the same
  input, the lines driven by the two ramp_buffers from ramp sources behind R_L. About 35 s.

The converter's gain change from 1.62 to 1.98 V that each part gives (`make drift`, which runs
`signoff sim benches/crossings.toml drift_ramp drift_column drift_lines --corner tt,ss,ff --at temp=0,85 -j 2 --out build/drift`;
schematic, final circuit; 18 runs, 6.5 CPU-minutes). The column alone and the sampling with the
lines are two views of the column's share (the second holds the first); the generator's adds to it.

| corner, temperature | generator (drift_ramp) | column alone (drift_column) | sampling with the 63 on the lines (drift_lines) | line kick at 1.62 / 1.98 V (mV per V of input) |
|---|---|---|---|---|
| tt, 0 C | -0.072 % | -0.004 % | -0.414 % | 47.1 / 12.8 |
| tt, 85 C | -0.060 % | +0.044 % | -0.500 % | 62.3 / 18.0 |
| ss, 0 C | -0.075 % | -0.020 % | -0.368 % | 46.5 / 6.3 |
| ss, 85 C | -0.069 % | +0.015 % | -0.432 % | 61.1 / 14.3 |
| ff, 0 C | -0.065 % | +0.024 % | -0.482 % | 43.2 / 12.6 |
| ff, 85 C | -0.056 % | +0.059 % | -0.573 % | 55.6 / 14.4 |

What they showed (tt, 0 C, schematic):
- The column alone on stiff ramps does not drift (-0.004 %); its own charge injection is the same
  at both supplies.
- With the other 63 columns on the lines it drifts -0.41 %: their S1/S2 charge injection kicks the
  shared lines (+-50 mV per volt of input 1 ns after TS falls at 1.62 V, +-14 at 1.98 V) while the
  measured column's switch is still closing, and the 5 kohm accumulator lets that charge through.
  A scratch copy with the sampler's S1 driver turning the NMOS off first and the PMOS one inverter
  later (in the column and in the lumped load) read -0.18 %; that is a sampler change, not made here.
- The lumped load had a faster stand-in driver and 3/0.15 NMOS switches, so its switches opened
  before the measured column's: -0.46 %. spice/column_load.sp now copies the sampler's S1/S2 and
  their driver, 63 times (-0.41 %).
- The generator gave -0.26 % (0 C) and -0.20 % (85 C): the servo's IRAMP rose 0.22 %, because
  IRAMP's node sits at VDD - Vsg(unit) and the output mirror (lvt 0.5/2 units, 0.5/0.5 cascodes)
  let its current follow it. The servo now has standard-Vt 0.5/8 mirror units with lvt 1/4
  cascodes, R_N at 14 um, and MP0/MP1 at 10.8/4 (scripts/gen_ramp.py, with the steps and their
  figures beside the devices).

The gain bench on the whole channel (`signoff sim signoff/skydualramp.toml gain --corner C --at vdd=V --at temp=T`,
schematic, trim found at 1.8 V, 27 C and held; 9.5 to 12 CPU-minutes a point; row gain_error, +-0.4 %):

| point | before (clean-clone sign-off run) | intermediate: lvt 0.5/8 mirror units, load matched | final |
|---|---|---|---|
| tt, 1.62 V, 0 C | +0.412 % | +0.324 % | +0.348 % (trim 34) |
| tt, 1.98 V, 85 C | -0.357 % | -0.327 % | -0.254 % (trim 34) |
| ss, 1.62 V, 0 C | +0.356 % | not run | +0.195 % (trim 33) |
| ss, 1.98 V, 85 C | -0.402 % | not run | -0.297 % (trim 33) |
| ff, 1.62 V, 0 C | +0.412 % | not run | +0.518 % (trim 35) |
| ff, 1.62 V, 85 C | +0.280 % | not run | +0.482 % (trim 35) |

The other six points were not run after the changes. At ff, 1.62 V the line kick makes most of
its drift below 1.8 V, where the trim is found (drift_lines extended to five supplies in a scratch
copy, ff, 0 C: +0.405 % at 1.62 V against 1.8 V, -0.079 % at 1.98 V), so that point reads high;
with the old lumped load, whose switches opened early, the same point read +0.412 %. A scratch copy
whose sampler (and lumped load) turns S1/S2's NMOS off before the PMOS read +0.107 % and -0.066 %
there: that change is the sampler's and is not made here (signoff/pending, gain_error).
