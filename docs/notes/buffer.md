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

## The generator's noise against the column's (review R17's aim)

The aim: the generator's part of the input noise (ramps_mv) no larger than the column's (preamp_mv) at
every run of the noise bench. Before the changes below it read 0.235 / 0.263 mV against 0.121 / 0.142 at
tt (0 / 85 C) and 0.206 / 0.247 against 0.158 / 0.170 at ss (`signoff sim signoff/skydualramp.toml noise
--corner tt,ss`, schematic). Per-device summary (scratch copy of the noise deck with `noise ... 1000`
and the integrated contributions of the column that rides the generator's lines, referred to the input;
tt, 0 C, where the aim is hardest because the column's own noise falls with temperature and the array's
does not): each buffer 142 uV, of it the folding sinks XM3, XM4 82 uV each, the mirror XM7, XM8 35 each,
the cascode XM6 35, the pair XM1, XM2 32 each; the array 122 uV, of it the unit sources 89, the two
pedestals 40 each, the six R_L units 24 each. All of it is channel and resistor thermal noise (flicker
under 5 % of the power), so it is white up to the buffer's closed-loop band and scales with it.

11. **The buffer's own noise: sinks in moderate inversion against a moderately inverted pair.** The first
    stage's noise reaches OUT over the closed-loop band, about gm_pair/Cc, so the output noise power goes
    as (1 + gm_sink/gm_pair + gm_mirror/gm_pair)/Cc. The pair (50 uA, gm/Id 11.7 at tt) had 0.63 mS
    against the sinks' 1.57 mS (100 uA each, gm/Id 16.7): the sinks carried twice the pair's current in
    near weak inversion. Attempts (scratch, buffer and noise decks of the signoff runs with the candidate
    cell swapped in; figures at tt, 0 C, the buffer alone unless said):
    - sinks and their unit W/L 8 to 3 with VBNC raised (XMNC 1.2 to 0.75 um wide): the sinks only from 82
      to 75 uV (still near weak inversion: gm follows the current, not W/L), and at ff the cascode XM6
      fell to 9 mV of Vds - Vdsat (loop gain 64.5 dB). Dropped.
    - tail 200 uA, pair m=36, sinks and mirror doubled, Miller capacitors 2.2 pF: 97 uV; with 4 pF
      (44 um) 84 uV, settling 11.4 ns at tt.
    - the same with sinks at 1.5 x the pair's current (branch 50 uA): no lower (the cascode XM6 at the
      lower current gave more noise through the Miller capacitor on FR) and the 0.26 V jump took 58 to
      72 ns (the tail slewed into a cut-off cascode). Dropped.
    - tail 300 uA, pair m=72 (half the first cut's current per finger: gm/Id up), sinks, cascodes and
      mirror three times the first cut's, Miller capacitors 58 x 58 um (6.9 pF): 61 uV each buffer
      (sinks 34 and 33, XM6 20, mirror 14 each, pair 13 each). Kept. 54 um read 65 uV and 13.9 ns at ss;
      62 um 16.7 ns and a kick of 69.8 ns against 75 at ss.
    Cost: about 0.26 mA more from VDD per buffer at tt (iq_ua 508 to 767), MIM area about 4 x 3400 um2
    more for the two buffers.
    With 54 um capacitors and the first cut's array the generator's part read 0.139 / 0.152 mV at tt
    (0 / 85 C, scratch): the array, 104 uV of it at 0 C, was then the larger part.

12. **The array: line noise power goes as R_L (attempts, not kept).** The units' and pedestals' current
    noise (near 2qI: the units sit near weak inversion) and R_L's own noise all go into R_L; at a fixed
    swing (unit current times R_L) the line's noise power goes as R_L. With the buffer of item 11 the
    array is the larger part: 104 uV of the generator's part at tt, 0 C (units 76, pedestals 34 each,
    R_L 21 a unit).
    - A band limit at RP, RN (a capacitor on each array output; scratch, with the 200 uA-tail candidate
      above: 4 pF took the array's part to 69 uV): dropped. The line's one-LSB step and the 0.26 V jump
      would then settle with R_L C (about 10 ns), outside the buffer bench's 2.5 kohm, 1 pF source, so
      the settling row would no longer describe the generator.
    - Units 4/12 (twice the width) at twice the current (396 nA) into half the R_L (each of the three
      load units two in parallel), the reference 17 units of 4/12 (the same device as the 34 units of
      2/12, so IRAMP, the servo and the gate voltages stay; the step VREF * N_L / (2 * N_S * M_REF) as
      before). Figures (schematic): the array 122 to 72 uV at tt, 0 C; the generator's part 0.113 /
      0.126 mV at tt (0 / 85 C) against 0.121 / 0.142, 0.102 / 0.119 at ss against 0.158 / 0.170
      (noise bench, every run met), servo start-up 4.73 us at ss (600 pF on G), ramp_power 3.82 mW, gain
      +0.179 % at tt, 1.62 V, 0 C, demo code 616. Not kept: the ramp bench's DC sweep slowed down. Its
      tt run did not finish within the bench's 15 minutes (`signoff sim signoff/skydualramp.toml ramp
      --corner tt --samples 0`, on a loaded machine); the first 301 codes of its sweep took 171 s
      against 96 s for the same deck with the first cut's array, and 121 codes 4742 Newton iterations
      against 2651 (scratch, same machine load). The cause was not found in the time. Next: find
      which part of the change costs the sweep its iterations (the paralleled load units, or the doubled
      unit current at the switches' flips), or build R_L from units of half the value that the servo's
      R_S also uses.

13. **Result: the buffer of item 11 with the first cut's array; the aim met at ss, not at tt.**
    Schematic; `signoff sim signoff/skydualramp.toml BENCH --corner C`, with the sampler as it stood in
    the working tree at the time of the runs. Noise bench, ramps_mv against preamp_mv (mV):

    | run | ramps_mv before | ramps_mv now | preamp_mv | aim | input_mv now (before) |
    |---|---|---|---|---|---|
    | tt, 0 C | 0.235 | 0.132 | 0.121 | missed by 9 % | 0.199 (0.279) |
    | tt, 85 C | 0.263 | 0.145 | 0.142 | missed by 2 % | 0.226 (0.315) |
    | ss, 0 C | 0.206 | 0.121 | 0.158 | met | 0.215 (0.272) |
    | ss, 85 C | 0.247 | 0.139 | 0.170 | met | 0.238 (0.314) |
    | ff, 0 C (check) | | 0.131 | 0.114 | missed by 14 % | 0.197 |
    | ff, 85 C (check) | | 0.145 | 0.138 | missed by 5 % | 0.227 |

    What is left at tt, 0 C (scratch per-device summary, 54 um capacitors): each buffer 65 uV, the
    array 104 uV. The array is now the larger part; item 12's change met the aim at every run but is
    not kept (the ramp bench's cost). Best kept figure: 0.132 against 0.121 mV (tt, 0 C).

    Buffer bench (tt / ss / ff): pm_deg 75.5 / 74.4 / 74.3, ugb_mhz 21.5 / 18.8 / 22.4, settle_ns
    14.2 / 15.3 / 13.6 (row 20), jump_settle_ns 42.5 / 49.9 / 49.4 (row 175), kick_settle_ns 51.5 /
    64.2 / 47.6 (row 75), headroom_mv 47.8 / 54.2 / 34.5 (row 50 at ss), gain_db 82.5 / 77.4 / 70.6,
    iq_ua 767 / 708 / 854, slew_vus 14.7 / 13.5 / 15.2. Crossings (`signoff sim benches/crossings.toml
    buffer`): ff_lowv_hot 72.4 deg, 14.2 ns, kick 55.2 ns; ss_lowrc 71.0 deg, 13.2 ns, kick 49.8 ns;
    ff_highrc 77.2 deg, 15.7 ns, kick 62.9 ns. The one-LSB settling went from 8.9 to 10.5 ns to 13.2 to
    15.7 ns: that is what the narrower band costs.
    Ramp bench (tt, nominal, no samples): dnl_lsb 0.00033, swing_mismatch_pct 0, headroom_mv 268. Gain
    (tt, 1.62 V, 0 C): +0.172 % (trim code 38), against +0.346 % in the clean-clone run of 4256c7d; the
    sampler had changed in between too, so the move is not the buffer's alone. Power (tt): ramp_power
    3.32 mW (from 2.34; row 8), column_power 248.5 uW. Demo (tt): code 616. The servo bench holds no
    ramp_buffer and its cells are unchanged.
