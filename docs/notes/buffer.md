# ramp_buffer: design notes (first cut)

Block: `spice/ramp_buffer.sp` (`ramp_buffer VDD VSS IB IN OUT`), bench `benches/buffer.sp`
(bench `buffer`). All figures below are schematic simulations made here with
`signoff sim signoff/skydualramp.toml buffer --corner C` unless marked "scratch" (plain ngspice runs
under /tmp with the same model files, not kept). Nothing here was checked on a layout.

## Circuit as it stands

- Stage 1: PMOS lvt input pair (W/L 60/0.8, 50 uA each, body on VDD), 100 uA tail (W/L 480/2),
  folded into NMOS sinks (W/L 160/2, 100 uA each) with NMOS cascodes, a low-voltage cascode PMOS
  mirror on top (standard-Vt mirror devices, lvt cascodes).
- Class-AB control: floating PMOS/NMOS pair between the output gates X and Y, biased by two
  two-diode replica stacks (Monticelli type). Output quiescent = 20 x the 10 uA replicas.
- Output: PMOS lvt W/L 40/0.7, NMOS lvt W/L 480/0.15 (deep weak inversion so that OUT = 0.1 V
  leaves it saturated).
- Compensation: cascode (indirect) Miller, two MIM capacitors of about 0.84 pF from OUT to the
  PMOS cascode source PR and to the NMOS folding node FR.

## Figures (schematic, `signoff sim signoff/skydualramp.toml buffer --corner tt,ss,ff`)

| figure | tt | ss (1.62 V, 0 C) | ff (1.98 V, 85 C) | target |
|---|---|---|---|---|
| pm_deg (row >= 55) | 64.1 | 64.6 | 61.8 | >= 55, aim 60 |
| pm_sampling_deg / pm_ramping_deg | 67.1 / 64.1 | 68.4 / 64.6 | 64.8 / 61.8 | |
| settle_ns (row <= 20) | 8.40 | 8.81 | 8.30 | <= 15 (budget) |
| ugb_mhz (sampling / ramping) | 37.4 / 49.5 | 32.7 / 44.8 | 38.4 / 50.7 | >= 25 |
| gain_db | 80.8 | 73.7 | 71.1 | >= 70 |
| step_error_at_strobe_lsb (25 ns after a one-LSB step) | 0.0002 | 0.0002 | 0.0011 | (DNL budget 0.1) |
| jump_settle_ns | 21.8 | 21.6 | 24.1 | <= 175 |
| kick_settle_ns | 115.4 | 127.5 | 102.0 | <= 75: missed, see below |
| kick_settle_out_ns (at the pin) | 88.0 | 100.4 | 79.0 | |
| kick_settle_ideal_source_ns | 122.9 | 137.0 | 109.4 | (load floor) |
| headroom_mv | 44.6 | 51.8 | 30.0 | >= 50 at ss |
| iq_ua (VDD pin + IB) | 508 | 416 | 630 | <= 1000 |
| slew_vus | 33.3 | 30.2 | 38.0 | >= 25 |

The smallest headroom is always the output NMOS with OUT at 0.1 V; every other device has more
(scratch op listing of the non-diode devices: >= 64 mV at ss, the folding sinks next).

## Design failures met (cause, fix)

1. First cut, gain 56 to 64 dB at tt. Cause: the lvt output PMOS ran in weak inversion with
   Vsg = 0.45 V, so X sat 0.45 V under VDD and the PMOS cascode above it (M10) was in triode.
   Fix: output PMOS W/L 40/0.7 (Vsg 0.6 V at ff to 0.8 V at ss) and a resized cascode-gate diode.
2. Output NMOS at OUT = 0.1 V: Vds - Vdsat of -13 mV (tt) and gain 56 dB at 0.1 V. Cause: a
   moderately inverted output NMOS needs more than 0.1 V. Fix: lvt, W/L 480/0.15, quiescent
   cut from 500 to 200 uA (tt): deep weak inversion. Its Vdsat cannot go below about 2 kT/q
   (47 mV at 0 C, 62 mV at 85 C in BSIM4), so 52 mV at ss is near the floor; tt and ff read
   45 and 30 mV (the rule is at ss).
3. ss, 1.62 V, 0 C: class-AB stacks starved (VGA 0.06 V, VGB 1.54 V, 5 uA instead of 10), output
   quiescent collapsed to 120 uA. Cause: two stacked diodes with body effect do not fit 1.62 V.
   Fix: the replica PMOS XPA1 and the floating PMOS MA in their own wells (body on source),
   NMOS replicas, floating NMOS and output NMOS lvt.
4. ss, IN = 0.65 V: tail PMOS in triode; later the effective gain at 0.65 V fell to 67 dB.
   Cause: pair source near 1.3 V leaves < 0.3 V for the tail. Fix: tail W/L 480/2 (Vdsat
   0.12 V at ss, higher output resistance): 73.7 dB.
5. ff, IN = 0.1 V: effective gain 53 to 59 dB. Causes: the pair's drains at 0.24 V left the lvt
   pair (|Vt| about 0.3 V hot) near triode, and the common-mode error of the follower grows.
   Fix: wider folding sinks (Vdsat 0.1 V) with the cascode gate lowered (pair drains 0.15 V at
   ss to 0.2 V at ff), pair body moved from TAIL to VDD (body effect lifts |Vt| at the bottom of
   the range): 71.1 dB.
6. ff: left cascode of the PMOS mirror (M9) in triode. Cause: a low-voltage cascode mirror
   needs Vsg(M7) > Vsd(M7) + Vdsat(M9); lvt M7 gives only 0.37 V hot. Fix: standard-Vt M7, M8
   (W/L 40/0.5 each), lvt cascodes.
7. Miller compensation to the output gates: phase margin 58.7 deg at ss with a sampling-load
   UGB of 21 MHz; every increase of UGB cost about 1 deg/MHz. Cause: the output pole (output
   gates' capacitance against the 5 pF of floating top plates). Fix: cascode (indirect) Miller
   compensation, the same capacitors to PR and FR: PM 62 to 65 deg and UGB 33 to 38 MHz
   (sampling load), 45 to 51 MHz (ramping load); one-LSB settling from 10 to 8.4 ns.
8. Bench: a meas failing on purpose (a second 0 dB crossing check) printed "failed", which voids
   a signoff run; replaced by a max-above-crossing check. Vectors made in the op and ac plots
   are read as op1.x and ac1.x after the transient; failure is a shell flag (`set bad`), never a
   vector (a `let` in a later plot shadows it). ngspice reads `$inst.` as one variable name:
   written `{$inst}.`.

## Loop-gain method (what the bench does and how it was checked)

The inverting input is tied to OUT inside the cell and the ports are fixed, so the bench cannot
break the loop. It uses T = H/(1 - H) from the closed-loop response at the pins. Check (scratch):
a copy of the cell with the inverting gate on its own pin (made by sed for the run, not kept),
broken with 1 GH / 1 F, IN = 0.1, 0.35, 0.65 V, both loads, tt/ss/ff:
- UGB equal within 0.5 %.
- The bench's phase margin reads 0.5 to 1.6 deg above the L/C break. Worst L/C-break margin:
  60.6 deg (ff, ramping load, IN = 0.1 V), against the bench's 61.8 deg.
- Low-frequency gain: the L/C-break open-loop gain is 70.2 to 81 dB. The bench's T is the
  follower's effective gain (common-mode error included). It is lower in some cases (73.7
  against 81 dB at ss, 0.65 V) and higher in others (89 against 80 dB at ss, 0.1 V).

## Missed: kick_settle_ns <= 75 ns (R5); attempts

The kick is the top plates' source stepping 0.2 V behind 125 ohm while sampling, read at the
far end of the 125-ohm line. The network is 64 pF between 125 ohm and 125 ohm: tau = 16 ns. It
needs about 8 tau (0.1 V to 50 uV) whatever drives it. The bench's own ideal-source case shows
this floor: 109 to 137 ns. No buffer can meet 75 ns against this load model.
- Attempt 1 (first working cut, Miller compensation, output 500 uA): 92 ns (ff) to 111 ns (ss).
- Attempt 2 (Miller, refined bias, output 300 uA): 89 to 105 ns.
- Attempt 3 (cascode compensation, output 300 uA): 103 to 130 ns; the final cut (output 200 uA)
  102 to 128 ns, close to the floor. At the buffer's own pin 79 to 100 ns.
Best figure: 102 ns (ff), worst corner 128 ns (ss). A fix belongs to the sampling network or the
timing: less series resistance (the line modelled as one lumped 125 ohm at the far end is
pessimistic; each real column has its own 8 kohm x 1 pF = 8 ns), or a longer sampling phase.

## Checked in scratch only

- Start-up from a 0 to VDD ramp of 1 us at tt, ss, ff with IN = 0.1 V and 0.65 V: both outputs
  reach their inputs within about 5 ns after the ramp ends. Systematic offset -0.2 mV (ff) to
  +0.3 mV (ss). No zero-current state was found in those runs. This is not a proof that none
  exists.
- No mismatch run was made (no buffer row has samples).

## Noise and the low-supply fast corner (reviews R17, R18)

9. **The cascode gates' bias noise reached the output.** The noise bench's per-device summary
   (scratch copy of the noise deck with `noise ... 1000` and the integrated contributions, tt, 85 C)
   gave each buffer 254 uV of the 385 uV (input-referred, rms) that the ramp generator added, about
   half of it from the two cascode-gate bias branches (XMB3 and XMPC on VBPC, XMB2 and XMNC on VBNC).
   Cause: with cascode compensation the Miller capacitors sit on the cascodes' sources PR and FR, so
   a cascode gate's noise reaches OUT through them, over the whole band that the preamp sees. Fix:
   4 pF MIM bypass capacitors, VBPC to VDD and VBNC to VSS (bias poles near 4 and 2.5 MHz): each
   buffer 181 uV, the generator's part 0.290 mV, the input noise 0.338 mV at tt, 85 C (noise bench,
   with the servo of review R16). What is left is mostly the folding sinks XM3, XM4 (105 uV each a
   buffer) and the array with its loads (118 uV).

10. **Phase margin 53.1 deg at ss transistors with low R and C** (the crossing ss_lowrc of
    benches/crossings.toml, ramping load, IN = 0.1 V; unity-gain frequency 63 MHz). Cause: low C
    takes about 12 % off the Miller capacitors and the load (MIM) while the ss output pole stays low.
    Fix: Miller capacitors 23 x 23 um (1.09 pF each, from 0.84): 62.9 deg there; this also lowers
    the band over which the buffer's noise reaches the preamp (input noise 0.315 mV at tt, 85 C).

Final cut, with the bypass and Miller capacitors (`signoff sim signoff/skydualramp.toml buffer --corner C`
for tt, ss, ff; `signoff sim benches/crossings.toml buffer --corner C` for the crossings; schematic):

| figure | tt | ss | ff | ff_lowv_hot (ff, 1.62 V, 85 C) | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| pm_deg (row >= 55) | 66.7 | 67.0 | 64.9 | 64.2 | 62.9 | 68.9 |
| ugb_mhz | 29.0 | 25.2 | 30.1 | 27.1 | 29.8 | 25.2 |
| settle_ns (row <= 20) | 9.17 | 9.75 | 8.92 | 9.26 | 8.24 | 10.45 |
| jump_settle_ns (row <= 175) | 27.2 | 30.2 | 25.3 | 26.3 | 24.7 | 31.8 |
| kick_settle_ns (row <= 75) | 49.3 | 63.1 | 46.7 | 52.4 | 52.7 | 53.8 |
| headroom_mv (row >= 50 at ss) | 44.6 | 51.8 | 30.0 | 32.0 | 51.8 | 30.0 |
| gain_db | 80.7 | 73.7 | 71.0 | 69.8 | 73.7 | 71.0 |
| slew_vus | 26.3 | 24.4 | 27.6 | 26.6 | 29.4 | 22.8 |

The bench costs about 12 CPU-seconds a corner.

R18, the buffer at 0.1 V on the fast corner at the low supply: the smallest Vds - Vdsat is the
output NMOS's (32 mV at ff, 1.62 V, 85 C; it is in deep weak inversion, where its Vdsat sits near
2 kT/q, 62 mV at 85 C, and the device keeps its gain with Vds about 5 kT/q). The buffer bench at that
crossing (`signoff sim signoff/skydualramp.toml buffer --corner ff --at vdd=1.62 --at temp=85`, before
the bypass capacitors) read a phase margin of 59.5 deg, a one-LSB settling of 7.9 ns, the 0.26 V
jump in 31.5 ns and the kick in 50.0 ns, a loop gain of 70.7 dB at IN = 0.1 V (69.8 dB, the lowest, at 0.65 V):
it settles, and with the final capacitors it reads 64.2 deg and 9.3 ns there (table above).
