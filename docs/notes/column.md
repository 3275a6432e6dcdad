# Column (sampler, preamp, latch, column level): design notes

The column is drawn by layout/column.py (section Layout) and signed off alone in
signoff/column.toml; the figures before that section are schematic. Every figure below names the
run that made it. "signoff sim" runs used `--samples 0 -j 1` unless a sample count is given;
"scratch" runs are plain ngspice decks in /tmp with the kit's sections written out the way signoff
does (not kept in the project).

## Design failures (cause, fix)

1. **Standard NMOS input pair had no tail headroom at ss.** A pfet_01v8_lvt-loaded stage with a
   standard nfet_01v8 pair (W/L 30/0.4, 40 uA a side) at VCM = 0.8 V left its tail node at 93 mV at
   ss, 1.62 V, 0 C (scratch AC/op of one stage). Fix: stage 1's pair is nfet_01v8_lvt, W/L 60/0.5
   (W*L = 30 um2 for the larger lvt mismatch coefficient, 5.456 mV*um against 3.356): tail at about
   0.21 V; the comparator bench's headroom_mv is 117 mV at ss (signoff sim comparator, ss). Stages 2
   and 3 sit near 1 V and keep standard pairs.
2. **Inverted preamp polarity.** The first netlist had stage 3's gates crossed: COMP was high at
   x = -10 mV (scratch comparator deck, ss, the coarse search tripped at its first strobe). Fix: stage
   3's gates swapped; the polarity is now stated at every stage (A1P, A2P, OUTP rise when INP > INN).
3. **A wrong decision made by the time step.** At tt the latch's first strobe decided against a
   600 mV preamp output: with a 0.5 ns maximum step ngspice stepped over the whole regeneration
   (scratch comparator deck, tt). Fix: maximum step 0.1 ns in the searches, 0.05 ns in the resolve runs.
4. **Hold buffer made the latch remember its last decision.** The set-reset buffer (AOI21 + NAND2)
   loaded the StrongARM outputs A and B with capacitances that depended on the held state (a stacked
   NMOS whose lower device was on or off). At ff this was worth about 20 mV at the latch input:
   the preamp output had to reach about +20 mV for a high decision after a low one, and the resolve
   step from +0.5 LSB down to -0.5 LSB never gave a low decision (signoff sim comparator, ff, first
   version). Fix: A and B each drive one identical inverter (both low in every reset), and the
   set-reset latch is NOR-based behind them. After the fix the nominal offsets are 0.01 mV at tt and
   ff and 0.00 at ss, and both resolve directions pass at all three corners.
5. **Fine search started above the trip.** The trip moves by some tens of uV with the approach (the
   preamp's recovery from saturation): a fine search started 0.55 mV below a coarse trip found at
   0.5 mV steps could begin above the trip and never see a rising COMP (signoff sim comparator, tt,
   30 samples, first bench: 7 of 30 runs failed). Fix: three searches (0.5 mV, 50 uV, 10 uV steps)
   starting 1.0 mV and 0.2 mV below the previous trip, and each must see a low first decision, else
   the bench prints an error and no offset figure.
6. **S1 Ron above 3 kohm at ss.** With an lvt nfet of 3/0.15 and lvt pfet 6/0.35, Ron peaked at
   3.30 kohm near 0.85 V (scratch switch deck, ss, 1.62 V, 0 C). Fix: nfet 5.5/0.15: 2.73 kohm.
7. **A first Cp measure counted the on switch's whole channel.** The AC input capacitance at VIP
   less Cs gave 30.5 fF at ss (scratch switch deck): it holds S1's whole channel and its input side.
   Fix: Cp from the attenuation as the converter sees it (held top plate per volt of input against
   per volt of ramp): 19.3 fF at ss, 17.5 at tt, 17.3 at ff (scratch switch deck, current sampler).
   The top-plate wiring estimate was cut from 8 fF to 5 fF (about 25 um of metal from the capacitor to
   S1 and S5).
8. **A false hold droop from gmin.** ngspice's default gmin (1e-12 S) across every junction pulls
   the held top plates towards the rails by about 1 pF*3.5 uV/us: 0.26 to 0.47 LSB over 51.3 us at
   +-0.5 V input at every corner, even at 0 C (scratch switch deck). Fix in the switch bench:
   `option gmin=1e-17` for the droop transient; the droop is then below the simulator's resolution at
   ss and tt and 1.9e-12 LSB differential at ff (each plate -0.20 LSB, common mode). Any hold test
   (the droop bench, long conversions) should lower gmin the same way.
9. **Column power 286 uW at tt** (scratch transient of the column in the comparator bench's
   stimulus, 1 us, tt) with tails of 80, 40, 20 uA. Fix: 75, 30, 15 uA; stage bandwidths at ss 125,
   145, 155 MHz, gain 65 (scratch AC of the preamp, ss); power 247.6 uW at tt (same scratch deck).
10. **headroom_mv at the operating point was negative in mismatch samples** (down to -73 mV, signoff
    sim comparator, ss, 30 samples): with the gates at VCM a sample's own offset, amplified 65 times,
    saturates stage 3. Fix: the figure is read at the fine search's trip, 5 ns before the deciding
    strobe, where the preamp is balanced about its own offset.
11. **ngspice control-section traps met here:** `<` and `>` are redirections in a control line (use
    `lt`, `gt`, `and`); vectors live in one run's plot (carry values across `reset` with `set`);
    alterparam of a parameter inside an expression such as `{(1-tsdc)*vdd}` did not take effect after
    reset (a plain `{tsend}` did); subcircuit parameters named `wx` or `ln` clash with the kit's
    `swx_nrds` and with ln() (scratch decks only). In `.noise`, onoise_total is already in V rms.
12. **Process slip:** the first `signoff sim ... comparator --corner tt` ran the rows' 30 samples on
    six cores for about 2.5 minutes, over the two-process limit. Since then every signoff run here
    used `-j 1` (nominal) or `-j 2` (samples).

13. **A 19 mV sampled difference from the first drawn track plan** (layout). The first plan gave
    each net a met2 track by its span alone: TOPP ran beside S12 and S34, GP beside TS and S56,
    while TOPN and GN had other neighbours. Extracted (signoff run signoff/column.toml --only pex):
    TOPP-S12 1.83 fF against TOPN-S12 0.07 fF, GP-TS 5.27 fF against GN-TS 0.15 fF. A 1.8 V edge
    through 1 fF moves a held 1 pF plate by 1.8 mV: after sampling the top plates stood 19 mV apart
    and the comparator bench's +-10 mV search found no trip (signoff sim signoff/column.toml
    comparator, tt). Fix: the sampler's driver rows moved below the switch rows, so that no gate
    line runs beside a top plate; TOPP/TOPN and GP/GN have only supplies, a VSS shield (tracks 2
    and 14) or the driven inputs beside them; each switch gate is contacted at both row ends, so
    that its poly and met1 bars cross both halves alike. Left after the fix: differences of 0.1 to
    0.2 fF (S12, S12B, S56 on the top plates) and 0.2 to 1 fF on GP/GN from the driver's bars;
    offset of the drawn column +0.03 mV at tt, -0.47 mV at ss, +0.33 mV at ff (column
    configuration before failure 17's change; -0.12, -0.75, +0.17 mV after it, see Layout).
14. **LVS: the stage-1 pair's dummy fingers.** With their gates on VSS and both sides on T1, the
    eight dummy fingers stayed in the match as one nfet_01v8_lvt more in the layout than in the
    schematic (signoff run signoff/column.toml --only lvs: 9 against 8). A first fix listed them
    in spice/preamp.sp (xdm, 60/0.5, off); that added device moved every later device's mismatch
    draw, and the schematic's offset sigma over the same 30 seeds went from 2.36 to 2.74 mV (signoff
    sim of the schematic at ss, 30 samples, with the staircase bench and with the bisection bench
    alike: 2.744 and 2.743 mV), over the 2.7 mV row: a 30-sample sigma moves by about 13% (one
    standard error) with the draws. Fix: each dummy's gate, source and drain are all on T1, a
    shorted device that LVS drops; the schematic is as before.

15. **The comparator bench cost 2.9 times more on the extracted column**: 104 s against 36 s of CPU
    at tt (one core), with the same time points (23.5k, 17.6k, 17.6k, 7.4k, 7.4k in its five
    transients, scratch copies of the run decks with `rusage`): each point is dearer with the 400
    extracted capacitors. Fix: the offset by bisection (two end runs at +-10 mV, then eleven
    halvings; 13 runs of 200 ns from the sampling phase, 9.8 uV) in place of the three staircase
    searches (5.5 us of transient). A first version read each trial at the first strobe after the
    step: at ss on the extracted column one sample of 30 (seed 3, offset -5.55 mV) then failed its
    resolve-up run, because that strobe still carries the preamp's recovery from the sampling phase
    (saturated by the sample's own offset): it tripped 0.18 mV below the second and every later
    strobe, whose trip agrees with the staircase search's (-5.37 mV; scratch copies of that run's
    deck with signoff's start-up file). The trials now read the second strobe.

16. **headroom_mv probed the column's devices by name**, which extraction renumbers ("@m needs
    --schematic"). Fix: the figure is read on a second preamp beside the column in the bench (the
    preamp's own subcircuit, its gates at VCM +- vd/2, vd from a bench-side loop of gain 1000 that
    is off in the transients and balances it in a final operating point): 152.14 mV at tt on both
    netlists (150.69 mV at the fine search's trip point before). Capacitance-only extraction leaves
    the devices' DC operating point as it is; the replica has its own mismatch draw, balanced about
    its own offset as the column is at its trip.

17. **Hold droop at ff, 1.62 V, 85 C through S3's PMOS half.** The crossing run of the switch
    bench (benches/crossings.toml, ff, 1.62 V, 85 C; VIP = 1.3 V and VIN = 0.3 V sampled, 51.3 us)
    read 3.09 LSB against the hold_droop row's 0.1 LSB: S5 joins GP to TOPP (1.3 V) in hold, and
    S3's lvt PMOS (gate at VDD = 1.62 V, source GP at 1.3 V, drain VCM at 0.8 V) is off by only
    Vsg = -0.32 V and leaks about 60 pA. Fix: S3 and S4 are lvt NMOS alone (they pass only
    VCM = 0.8 V); a scratch copy of the switch deck at that crossing read 0.0079 LSB with it. Not
    rerun here: the switch bench and the hold_droop row. Rerun here after the change: the column
    configuration and the comparator bench (Layout).

18. **Gain error at ff, 1.62 V from the other columns' charge injection** (row gain_error,
    docs/notes.md item 11). S12B = NAND(TS, D2) drove the PMOS halves of S1/S2 and S12 = NOT(S12B)
    the NMOS halves, so on TS falling the PMOS halves opened one gate before the NMOS halves, and
    the NMOS's channel charge went into the top plates: through the 63 other columns' capacitors it
    kicks the shared ramp lines while the measured column's switch is still closing, non-linearly
    in supply. The gain bench read +0.527 % at ff, 1.62 V, 0 C and +0.487 % at 85 C (clean-clone
    CI run of 4256c7d, schematic). Fix (spice/sampler.sp, copied in spice/column_load.sp): S12X =
    NAND(TS, D2), S12 = NOT(S12X) on the NMOS halves, S12B = NOT(S12) on the PMOS halves: the NMOS
    halves open 0.12 ns (ss) and 0.07 ns (ff) before the PMOS halves, and S1 is off 1.3 ns (ss) and
    0.8 ns (ff) before S3 opens (scratch transient of the sampler alone; figures in its header).
    Runs after the change, schematic:
    - `signoff sim benches/crossings.toml drift_lines drift_column --corner ff --at temp=0 -j 2`
      (about 53 s of CPU for the two): line_drift_pct -0.481 % before, -0.183 % after; the lines'
      kick 1 ns after TS falls -43.2 / -12.4 mV per V of input at 1.62 / 1.98 V before, -84.0 /
      -61.8 after (larger and less dependent on supply; not analysed further); col_drift_pct
      +0.024 % before, -0.094 % after.
    - `signoff sim signoff/skydualramp.toml gain --corner C --at vdd=V --at temp=T -j 1` (11.4 to
      13.1 CPU-minutes a point), after (before: the clean-clone CI run of 4256c7d), at 1.62 V 0 C /
      1.62 V 85 C / 1.98 V 0 C / 1.98 V 85 C, with the generator as committed: tt +0.193 / - /
      -0.037 / -0.042 % (+0.346 / +0.305 / -0.122 / -0.255); ss +0.048 / - / - / -0.126 %
      (+0.195 / +0.105 / -0.182 / -0.296); ff +0.100 / +0.023 / - / -0.108 % (+0.527 / +0.487 /
      -0.068 / -0.137). The four points left out ran only in a tree whose generator had other
      changes that were not committed (the servo's and the array's PMOS units 4/12 in place of
      2/12; later also 260 fF in place of 40 fF on the buffers' outputs): tt 1.62 V 85 C +0.127 %,
      ss 1.62 V 85 C -0.057 %, ss 1.98 V 0 C -0.177 %, ff 1.98 V 0 C -0.101 %; two points run in
      both trees differ by 0.06 % (ss 1.62 V 0 C: -0.015 against +0.048) and 0.008 % (tt 1.98 V
      0 C: -0.045 against -0.037). Every point run is within the row's +-0.4 %. The trim codes
      found at 1.8 V, 27 C moved to 38 (tt), 36 (ss), 42 (ff), from 33 to 35 (review R1 keeps 8
      to 56; not rerun under mismatch).
    - `signoff sim signoff/skydualramp.toml switch --corner ff,ss -j 2` (16 s of CPU): Ron 2.735
      kohm at ss (as before); hold droop 0.024 LSB at ff 1.62 V (0.0079 before), 0.0017 at ff
      1.98 V, 0.0007 at ss. The held TOPP now starts 0.72 mV above VIP (1.29983 V before, 1.30072
      V after, for 1.3 V sampled) and falls 0.24 LSB over the ramp phase against 0.20 before; TOPN
      is as before (not analysed further; the row's limit is 0.1 LSB).
    - `signoff sim signoff/skydualramp.toml comparator --corner tt --samples 0 -j 1` (50 s of CPU):
      offset 0.005 mV, resolve 9.58 ns, headroom 152.1 mV (as before).
    Layout: S12X is one net more across the boundary between the driver's NMOS rows (N1) and PMOS
    rows (P1), where all 17 tracks were taken (supplies, the VSS shields, GP, GN and the driver's
    nets). It runs on track -1 (x = 1.22 um, left of VSS's track 0) from the NAND's NMOS row to its
    PMOS row only; in both rows S12X is the topmost bar (the gate of the inverter to S12, contacted
    at the left end), so that no other gate's riser crosses it where it reaches its track.
    Extracted, it couples 0.11 fF to GP and nothing to GN, TOPP or TOPN; it switches only while S3
    holds GP at VCM.
    The column stays 10.00 um wide (447.5 um tall, 0.8 um more); the column's sign-off passes
    (Layout).

19. **Hold droop and Ron on the drawn column from S1/S2's narrow PMOS fingers** (extracted). A
    scratch copy of the main configuration that simulates the drawn column in the switch bench
    (`signoff sim <scratch>.toml switch --corner ss,ff`, the bench reaching the top plates as
    xcol.topp) read ron_max_kohm 3.058 at ss (row review_r7_switch_resistance, <= 3; schematic
    2.735) and droop_abs_lsb 5.785 LSB at ff 1.62 V 85 C (row hold_droop, <= 0.1; a scratch run of
    the same bench on the whole schematic column 0.88 LSB). Cause: S1/S2's lvt PMOS halves, one
    6/0.35 in the schematic, were drawn as two 3 um fingers, and the kit's lvt pfet leaks far more
    at narrow width and short L: in hold (gate at VDD = 1.62 V, source VIP = 1.3 V, Vsg = -0.32 V)
    two 3/0.35 fingers pass about 90 pA into TOPP (scratch operating point of the PMOS half alone,
    ff 1.62 V 85 C, TOPP at 1.2677 V, gmin 1e-17), one 6/0.35 about 16 pA; 2 pA more into one plate
    than the other is 0.1 LSB over the ramp phase. Ron at ss rose from 2.75 to 3.07 kohm with the
    narrow fingers.
    Three figures pull on the switch: Ron (W/L, at the peak near VIP = 0.86 V where both halves are
    weak), the PMOS half's hold leakage (falls with L, and per finger is larger at narrow width), and
    the channel charge left on the top plates, which follows the input and so is a gain that the
    trim must take up (W*L). Scratch sweeps of S1 alone (ngspice operating points and DC sweeps; the
    charge as the held TOPP - TOPN per volt of input, the sampler with 5 kohm and 0.5 pF inputs at
    ff 1.62 V 0 C: 0.818 as drawn before) are in the header of spice/sampler.sp. Note: with
    ngspice's default gmin (1e-12 S across every junction, about 1 pA a junction here) the leak of
    2 x 6/0.45 reads 0.56 pA; with gmin 1e-17 it is about 4.3 pA. Sizes drawn and run:
    - NMOS 2 x 2.75/0.15, PMOS 2 x 8/0.5 (`--corner ff`): droop 0.150 LSB at 1.62 V (missed; TOPP
      +0.013, TOPN -0.137 LSB), 0.009 at 1.98 V.
    - NMOS 2 x 4/0.15, PMOS 2 x 12/0.8: Ron 2.644 kohm at ss; droop 0.023 / 0.006 LSB at ff 1.62 /
      1.98 V; the column's sign-off passed. The gain bench (`signoff sim signoff/skydualramp.toml
      gain --corner ff --at vdd=1.62 --at temp=0 -j 1`, schematic, 8.4 min of CPU) stopped at the
      trim: "trim miss (out-of-range): codes 24 and 1001, formula code 80" (code 42 before): the
      PMOS's 19 um2 of gate a switch (2.1 before) leave a charge on the plates that follows the
      input (held difference per volt 0.864 against 0.818).
    - NMOS 2 x 8/0.15, PMOS 13/0.6: Ron 2.533 kohm at ss; droop 0.092 LSB at ff 1.62 V: the wide
      NMOS halves pull both plates down (TOPP -0.32, TOPN -0.41 LSB).
    Fix: S1/S2 lvt nfet 2 x 5/0.15 and lvt pfet 15/0.6 (one finger), the schematic written as the
    fingers that are drawn (spice/sampler.sp, copied in spice/column_load.sp); the driver is
    unchanged (S12B now carries 2 x 15/0.6 in place of 2 x 6/0.35; scratch timing in the header of
    spice/sampler.sp: S1's PMOS half is off 0.61 ns after TS falls at ss, 2.6 ns before S5 starts
    to close). Runs after the change:
    - `signoff sim <scratch>.toml switch --corner tt,ss,ff -j 3` (extracted; CPU time not taken
      for this run, 105 s for the same bench on the 2 x 12/0.8 column): Ron 1.327 / 0.671 kohm (tt 1.62 / 1.98 V), 2.540 / 0.861 (ss), 0.941 / 0.502 (ff); row R7
      2.540 kohm at ss; hold droop 0.067 LSB at ff 1.62 V (TOPP -0.173, TOPN -0.240 LSB) and 0.006
      at ff 1.98 V, 0.0005 or less at tt and ss; cp_ff 202 / 261 / 117 fF at tt / ss / ff 1.62 V
      (160 / 237 / 77 drawn before: the larger PMOS's junctions and its channel charge).
    - `signoff sim signoff/skydualramp.toml gain --corner ff --at vdd=1.62 --at temp=0 -j 1`
      (schematic, 17.6 CPU-minutes): error_pct -0.0004 % (row gain_error, +-0.4 %; +0.100 %
      before), trim code 63 (42 before): the top of the trim's range, outside the 8 to 56 that
      review R1 keeps. Open: the plates' charge now takes 21 codes of the trim at ff (held
      difference per volt 0.840 against 0.818, scratch); the trim's centre (the generator's nominal
      ratio, which builds 1/a_nom in) or a smaller PMOS half (less droop margin) would bring it back.
    - `signoff sim signoff/skydualramp.toml switch --corner tt,ss,ff -j 1` (schematic sampler
      alone, 18 s of CPU): Ron 2.540 kohm at ss; hold droop 0.089 LSB at ff 1.62 V (0.024 before;
      TOPP -0.391, TOPN -0.302 LSB: without the preamp's gates joined, TOPP stays at VIP and its
      PMOS half does not leak; the NMOS halves' junctions, 10 um a plate against 5.5, pull the high
      plate down more), 0.003 at ff 1.98 V. Thin: the drawn column, the configuration to come,
      reads 0.067.
    - `signoff run signoff/column.toml -j 2`: SIGNOFF PASS (Layout).
    - `signoff sim <scratch>.toml comparator --corner tt -j 2` (extracted, 30 samples, 25 CPU-min):
      offset sigma 3.02 mV (row comparator_offset_sigma, <= 2.7, held at ss; missed here at tt),
      offsets -5.75 to +6.25 mV, resolve 10.25 to 10.35 ns, headroom 152.1 mV; nominal offset
      -0.688 mV (-0.200 before).
    - `signoff sim <scratch>.toml comparator --corner ss -j 2` (extracted, 30 samples, 22.6
      CPU-min): offset sigma 2.97 mV (2.73 mV before, the same seed and bench: both miss the row's
      2.7), offsets -5.77 to +5.71 mV, resolve 11.07 to 11.27 ns, headroom 118.3 mV; nominal offset
      -0.933 mV (-0.591 before). The two sigmas are not of the same draws: the column lost two
      devices (93 to 91 in LVS), which moves every later device's draw; not separated from the
      larger switches' own charge mismatch. Open, with the row.
    - `signoff sim signoff/skydualramp.toml comparator --corner tt --samples 0 -j 1` (schematic,
      19 s of CPU): offset 0.005 mV, resolve 9.58 ns, headroom 152.1 mV (as before).
    Not run: the gain bench at other corners and supplies, convert, the noise bench, the tests
    (tests/test_column_benches.py's sampled-input cases read the sampling gain, which this change
    raises).

## Found and left as it is

- **The preamp's gate capacitance attenuates the compare-phase signal.** With S5/S6 closed the top
  plate carries Cs + Cp + Cg, where Cg (stage 1 lvt pair, W*L 30 um2, with its Miller part) is about
  0.2 pF: the top-plate difference moves by about 0.82 of x (scratch comparator deck, ss). The trip
  point does not depend on it (the gates were at VCM while sampling), but the column's input-referred
  offset is the preamp's offset times about 1.22, and the latch sees 0.82 of the overdrive. A stage-1
  cascode would remove most of the Miller part (not tried).
- The first pair is lvt and large (W*L 30 um2); the budget's "pair >= 7 um2" assumed a standard
  pair, which has no headroom at ss (failure 1).
- Latch alone (scratch deck, ss, 1.62 V, 0 C, inputs +-7.5 mV about 0.98 V through 3 kohm, CK from
  the column's inverter): 15 mV resolved from CK to COMP in 0.53 ns (rising) and 0.68 ns (falling).

## Figures of the final design (schematic)

| bench (how run) | tt | ss | ff |
|---|---|---|---|
| comparator, nominal (`signoff sim ... comparator --corner C --samples 0 -j 1`) | offset 0.01 mV, resolve 9.58 ns, headroom 151 mV | offset 0.00 mV, resolve 9.97 ns, headroom 117 mV | offset 0.01 mV, resolve 9.42 ns, headroom 146 mV |
| comparator, 30 samples (`--corner ss --samples 30 -j 2`) | | offset sigma 2.36 mV (mean 0.44, -4.47 to +5.34), resolve 9.93 to 10.02 ns, headroom 111 to 127 mV | |
| noise (`signoff sim ... noise --corner C --at temp=0,85`), mV rms: preamp / ktc / input | 0 C: 0.121 / 0.087 / 0.149; 85 C: 0.142 / 0.099 / 0.173 | 0 C: 0.158 / 0.082 / 0.178; 85 C: 0.170 / 0.094 / 0.194 | 0 C: 0.113 / 0.092 / 0.146; 85 C: 0.136 / 0.106 / 0.173 |
| switch (`signoff sim` with a temporary configuration in /tmp that adds the bench `switch`; not in the project's configuration yet) | Ron max 1.22 kohm, Cp 17.5 fF, Cs 999 fF, droop 0 | Ron max 2.73 kohm, Cp 19.3 fF, Cs 1123 fF, droop 0 | Ron max 0.75 kohm, Cp 17.3 fF, Cs 882 fF, droop 1.9e-12 LSB (each plate -0.20 LSB) |
| column power (scratch transient, comparator stimulus, 1 us) | 247.6 uW | | |

The noise figures leave out the ramp generator's part (the noise bench adds it). "droop 0" means below the
simulator's resolution with gmin = 1e-17 over the 1.55 us that the bench extrapolates.

## Attempts on the rows

All four rows that the column serves are met on the schematic, on the first design that worked (no
row needed a second attempt); the design changes above were failures of function, measurement or
power, not attempts on a missed row.
- comparator_offset_sigma (<= 2.7 mV, ss, 30 samples): 2.36 mV (final design); 2.35 mV before the
  power cut and the S1 change.
- comparator_resolve (<= 12 ns every sample, ss): worst 10.02 ns of 30.
- input_noise (<= 0.45 mV): worst 0.194 mV (ss, 85 C) before the ramp generator's part.
- column_power (<= 300 uW, tt; the power bench judges it): 247.6 uW in a scratch transient.

## Tests of the measurement code

tests/test_column_benches.py runs the three benches' control sections with ngspice on the real column
at tt with known changes: a sampled +2 mV and -3 mV input move offset_mv by that much (both signs),
resolve_ns is the larger of the two printed directions, a +15 mV input (outside the search) prints
no offset or resolve figure; ktc_mv is sqrt(2kT/Cs) at 27 C and 85 C and input_mv the root-sum-square;
an added 10 fF on TOPP adds 10 fF to cp_ff, an added 2 kohm in S1's path adds 2 kohm to
ron_max_kohm. 7 passed (about 2.3 minutes, one ngspice at a time).

## Layout (layout/column.py; GDS built by `make layout`, never committed)

A klayout.db script draws the column 10.00 um wide and 461.75 um tall (447.5 before failure 19;
docs/column_layout.png, made by `make layout-plot`: the column cut into three slices, bottom left
to top right). Floor plan, bottom to top: latch NMOS and the clock inverter's NMOS (p-tap guard
ring); latch PMOS, then the
preamp's PMOS loads of stages 3, 2, 1 (n-tap ring, n-well); the preamp's NMOS (stage 2 and its tail,
stage 3 and its tail with the bias diode, stage 1's tail, the stage-1 pair) and the sampler's driver
NMOS (p-tap ring); the driver's PMOS and the switches' PMOS halves (n-tap ring); the switches' NMOS
halves (p-tap ring); the two MIM capacitors.
- Rows: each transistor row has its fingers across the column (vertical poly); source and drain
  columns run on li1 to horizontal met1 bars above or below the diffusion; gates are poly bars
  contacted at a row end or both. Every net that leaves a row runs on a vertical met2 track of its
  own (17 tracks, 0.42 um pitch, symmetric about the centre line, and one more, track -1, in the
  driver region (failure 18); the script fails if two nets' tracks meet). VDD and VSS run the whole height on the outer tracks; the global inputs (VDD, VSS,
  IB, VCM, TS, CLK, RST) are full-width met3 straps, as they would be across an array; VIP and VIN
  leave at the top between the capacitors (met2 under the 1.62 um gap), COMP at the bottom.
- Capacitors: cap_mim_m3_1 w = 3.45, l = 138.61 (the area of 22.2 x 22.2, 999 fF), side by side,
  1.62 um apart and 0.74 um from the cell edge, so that in abutted columns each has the other
  kind of ramp plate on both sides at 1.48 and 1.62 um (capm to unrelated met3 >= 1.34 um). The top
  plates' met4 straps sit on the mirror tracks 3 and 13 and drop through a via island to their met2
  tracks; the two capacitors and their wiring are mirror images.
- Matching: every differential pair of rows is drawn mirror-symmetric; the stage-1 pair (lvt
  60/0.5 a side) is a two-by-two common centroid over four rows (A B, B A, B A, A B, two 7.5 um
  fingers a side a row) with a dummy finger at each row end (all its terminals on T1); stages 2 and 3
  and the latch's input pair are ABBA in each row; the loads are mirror-symmetric rows of two diode
  and one cross-coupled finger a side. The bias diode and all tails use 2/0.5 fingers (ratios by
  finger count). Failure 13 gives the track plan's reasons.
- Sizes changed for the drawing: the MIM geometry (above). The transistors' W and L are the
  schematic's (fingers of the same total width); S1/S2's halves are written in the schematic as
  the fingers drawn (two 5/0.15 NMOS, one 15/0.6 PMOS a switch; failure 19).

### Sign-off of the drawn column (signoff/column.toml)

`signoff run signoff/column.toml -j 2` after failure 19's change (S1/S2 2 x 5/0.15 and 15/0.6):
SIGNOFF PASS, 1 min 47 s wall, 2 min 46 s CPU; DRC clean, LVS 91 devices and 12 ports match,
938 fF of wiring, area 4617.5 um2, the planted fault caught by LVS; extracted, nominal, tt / ss /
ff: resolve 10.30 / 11.16 / 9.98 ns, offset -0.688 / -0.933 / -0.679 mV, headroom 152.1 / 118.3 /
146.9 mV. The run with 2 x 4/0.15 and 2 x 12/0.8 (failure 19) read 10.30 / 11.16 / 9.98 ns.

`signoff run signoff/column.toml -j 2` (after `make layout`; S1/S2's NMOS halves opening first,
failure 18): SIGNOFF PASS; 2 min 8 s wall, 3 min 11 s CPU for the whole run on two cores (DRC,
LVS, extraction, three bench runs, the fault). DRC clean in KLayout's deck and Magic's rules; LVS
matches (netgen, Magic's flattened extraction); extraction capacitance only: 898 fF of wiring
(column.wiring_fF), area 4475 um2. The planted layout fault (tests/faults/column_open_top_plate.patch:
TOPP's met4 strap left out) fails LVS. Figures, extracted, nominal:

| corner | resolve_ns (row column_resolve, <= 12) | offset_mv | headroom_mv |
|---|---|---|---|
| tt | 10.30 | -0.200 | 152.1 |
| ss | 11.16 | -0.591 | 118.3 |
| ff | 9.98 | +0.044 | 146.9 |

The run before failure 18's change (`-j 1`, S3 and S4 NMOS alone, failure 17; 3 min 4 s CPU, 889
fF of wiring, 4467.0 um2) read 10.31 / 11.15 / 9.98 ns and offsets -0.122 / -0.747 / +0.171 mV.

Pitch (stretch row column_pitch, <= 14 um): 10.0 um. On the schematic the same bench gives resolve
9.58 ns at tt (signoff sim signoff/skydualramp.toml comparator, tt; 9.97 ns at ss before the
bisection). The extracted netlist puts 50 and 47 fF of wiring on the stage-1 outputs A1N and A1P,
31 fF on A2N, 42 fF on PO, 38 fF on TOPP and 43 fF on GP (sums of its capacitors on each net),
where the schematic estimated 2 to 5 fF; the resolve time grows by 0.7 ns at tt and 1.2 ns at ss.

### The main configuration on the drawn column (measured, not applied)

Taking the drawn column into signoff/skydualramp.toml needs its [library] to list `column` as a
cell with its layout (build/layout/column.gds) and LVS schematic (build/lvs/column.sp) in place of
sampler, preamp and latch, and the channel benches' `cell` lists (gain, convert, power, demo,
full_length, trim_mismatch) to name `column` too: a bench's list decides which cells reach its
netlist, and a cell no longer in the library is an error (signoff validate passes, signoff sim
stops: "sampler is not in library.cells"). With sampler, preamp and latch kept in the library
beside the column, the channel benches still got the schematic column. channel.py includes
spice/column.sp after the netlist; ngspice keeps the first definition (the extracted one) and warns
"redefinition of .subckt column, ignored". The noise and switch decks include the leaf blocks
themselves and go on simulating them as schematics. Runs with a scratch copy of the configuration
changed that way (one core each unless said):

| bench, corner | drawn column (extracted) | schematic column |
|---|---|---|
| demo, tt, DEMO_VIN = 0.1 | code 615, ngspice 96 s | code 615, ngspice 101 s (run side by side) |
| power, tt | column_power 231.75 uW, ngspice 225 s | |
| convert, tt | every row met: conversion_typical 0.8 LSB, eight_inputs 1.2 LSB, R1 trim code 28, R2 0.76 LSB, R4 +103 / -103, R5 0.003 LSB; ngspice 300 + 442 + 438 + 347 s | (the same tree's convert at ss: 280 + 433 + 414 + 331 s) |
| comparator, ss, 30 samples (offset_sigma <= 2.7, resolve <= 12) | sigma 1.86 mV, resolve 11.08 to 11.24 ns, headroom 118.3 mV; 34.6 CPU-min for 31 runs | sigma 2.35 mV, resolve 9.93 to 10.01 ns, headroom 118.3 mV; 15.9 CPU-min |

The convert, power and demo runs above drew the pair's dummies with their gates on VSS (failure
14); the comparator runs are of the column with the dummies shorted, before S3 and S4 lost their
PMOS halves (failure 17). The two offset sigmas are over different draws (the extracted netlist
lists its devices in Magic's order, so each seed draws each device's mismatch differently); a
30-sample sigma has a standard error of about 13%, and with the dummies listed in the schematic
the same bench read 2.74 (schematic) and 2.94 mV (extracted). Not run on the drawn column: gain,
convert at ss and ff, power at other corners, servo/buffer/ramp (no column in them), noise and
switch (they simulate the schematic leaf blocks in either configuration).
After failure 17's change (S3 and S4 NMOS alone) the schematic column at ss over 30 samples reads
sigma 2.41 mV, resolve 9.93 to 10.01 ns, headroom 118.3 mV (signoff sim, 15.8 CPU-min); the drawn
column was not rerun over 30 samples after it (its three nominal corners were: see above).

### The main configuration on the drawn column (applied)

signoff/skydualramp.toml now lists `column` with its layout and LVS schematic in place of sampler,
preamp and latch, and so do the channel benches' cell lists; benches/channel.py no longer includes
spice/column.sp (signoff supplies the extracted column). The noise and switch benches instantiate
the whole column and reach its top plates and preamp outputs by hierarchical name (xcol.topp,
xcol.po), which ngspice's flattening joins to the column's own nets; a bench resistor on xcol.topp
gives the floating plates their DC path in the noise bench, as before on the leaf blocks' nets.
So every row the column serves is read on the drawn column, extracted. Figures on the working
tree of the commit that applies it, `signoff sim signoff/skydualramp.toml BENCH --corner C`:

| bench, corner | drawn column (extracted) | before, schematic leaf blocks |
|---|---|---|
| switch, ss | ron_max_kohm 2.540 | 2.735 (sampler alone, S1 at 5.5/0.15 and 6/0.35) |
| switch, ff 1.62 V | droop_abs_lsb 0.067 | 0.0079 (sampler alone: its two plates drooped alike, -0.20 LSB each; in the column the preamp side does not) |
| switch, tt / ss / ff | cp_ff 202 / 261 / 117 (includes S5/S6, the preamp gates' wiring and the input-dependent injection) | 22.7 / 19.4 / 17.7 at the crossings |
| noise, tt 0 / 85 C | preamp_mv 0.104 / 0.124, ramps_mv 0.119 / 0.131, input_mv 0.180 / 0.206 | preamp 0.121 / 0.142 (with the larger buffer first stage) |
| noise, ss 0 / 85 C | preamp_mv 0.136 / 0.147, ramps_mv 0.111 / 0.127, input_mv 0.194 / 0.215 | |
| gain, 1.62 V 0 C, tt / ss / ff | error_pct -0.161 / -0.306 / -0.238 %, trim codes 28 / 31 / 25 | +0.193 / +0.048 % with the S1/S2 of item 18, trim codes 38 / 36; ff -0.0004 % with those of item 19, trim code 63 (42 with item 18); schematic column |
| comparator, ss, 30 samples | offset sigma 2.97 mV (row 2.7: missed), resolve 11.07 to 11.27 ns | 2.41 mV, 9.93 to 10.01 ns |

The drawn column's top plates carry 202 fF at tt against the schematic's estimates of a few fF:
the sampled difference's attenuation a = Cs/(Cs + Cp) falls, the trim codes found at 1.8 V, 27 C
fall by 5 to 38 codes and centre in review R1's range. The offset sigma row misses on the drawn
column (signoff/pending).

20. **The comparator's offset on the drawn column, by device** (row comparator_offset_sigma, 2.97
    mV against 2.7 at ss, extracted). Method: a scratch copy of the comparator deck that signoff
    writes, the kit's mismatch off, and for one schematic device at a time a DC source in series
    with the gate of each of its extracted fingers, raising that device's |Vt| by one of the kit's
    mismatch sigmas (the kit's own mismatch formula, finger by finger); the change of the located
    offset from the nominal (-0.9326 mV) is that device's share; a group's share is the root sum of
    squares over its devices (stage 3 ran one side and is doubled in quadrature). 38 offset searches
    of about 24 s of CPU each, ss, 1.62 V, 0 C:

    | group | share, mV | against review R9's budget |
    |---|---|---|
    | first pair xa1/xa2 (lvt 60/0.5) | 1.77 | 1.8 |
    | stage-1 loads (lvt pfet diodes 60/0.6: 1.39; cross 30/0.6: 0.96) | 1.69 | 1.0 |
    | stage 2 (pair 0.62, loads 0.88) | 1.07 | 0.6 |
    | stage 3 | 0.45 | |
    | latch | 0.16 | 0.3 |
    | sampler S1 to S6 | about 0.07 | 0.4 (injection) |
    | total, root sum of squares | 2.71 | |

    The 30-sample figure, run again the same way (`signoff sim signoff/skydualramp.toml comparator
    --corner ss -j 2`, 21.7 CPU-min), read 2.969 mV; the prediction of 2.71 is within the 30-sample
    estimate's standard error (about 13 %). Not run: a per-sample check from each device's draws,
    and runs with mismatch confined to one group. Cause: the lvt pfet's matching constant in the
    kit (10.89 mV um against 5.856 for the standard pfet) makes the lvt loads of stages 1 and 2
    carry about 1.7 and 0.9 mV where the budget took 1.0 and 0.6. The sampler's share is small, so
    S1/S2's sizes do not move this row.
    Attempt 1 (scratch, not applied): the stage-1 and stage-2 loads as standard pfet of the same
    sizes (expected about 2.2 to 2.3 mV): the nominal comparator run at ss (`--samples 0`,
    extracted) located the offset (-1.069 mV) but both resolve runs failed: COMP never crossed after
    the step (cause not confirmed: the standard pfet's larger |Vt| at ss lowers the stages' output
    levels and takes headroom from the next pairs and tails). Note: the comparator bench probes the
    headroom replica's loads by model name, so a load's device type change needs those names in
    benches/comparator.sp changed with it. Next: standard pfet for the stage-1 loads alone with the
    resolve checked at ss first; longer lvt loads (L 1.2 at the same W/L, about sqrt(2) less); then
    a larger first pair.
21. **The comparator's offset: stage-1 loads longer, stage 2 wider loads and more current**
    (row comparator_offset_sigma, review R22; item 20's cause). All figures here are schematic
    (spice/*.sp), ss, 1.62 V, 0 C. The split by device is item 20's method on a scratch copy of the
    comparator deck that `signoff sim signoff/skydualramp.toml comparator --corner ss --schematic
    --samples 0` writes, the kit's mismatch off (the kit's mismatch in these four devices is
    |Vt| alone, sigma = A/sqrt(W L)), one device's gate source at a time; one side of each matched
    pair was run and doubled in quadrature (the base run of all devices gave equal and opposite
    shares within the search's 9.8 uV step); the sampler was not run (0.07 mV in item 20). The
    scratch decks carry the preamp's 2 fF wire estimates, which the signoff schematic column
    (build/lvs/column.sp) drops: their nominal resolve differs by 2 ps. A figure not in item 20's
    list, "crossing", is the time from the step's midpoint to the preamp's outputs crossing in the
    two resolve runs: CLK's falling edge starts 8.5 ns after it (its midpoint at 9 ns), so it shows the resolve's margin where the
    printed resolve (strobe plus latch) barely moves until the first decision goes wrong.

    | variant (stage-1 loads diode/cross; other changes) | pair | s1 loads | stage 2 | stage 3 | latch | total, mV | crossing up/down, ns | resolve, ns | headroom, mV |
    |---|---|---|---|---|---|---|---|---|---|
    | before: 60/0.6, 30/0.6 | 1.68 | 1.60 | 0.96 | 0.40 | 0.09 | 2.54 | 5.17 / 5.09 | 9.89 | 118.3 |
    | c1: 120/1.2, 60/1.2 (same W/L) | 1.69 | 0.81 | 0.93 | 0.38 | 0.10 | 2.13 | 6.95 / 6.84 | 9.91 | 117.9 |
    | c2p: 60/1.2, 30/1.2; pair 120/0.5 | 1.41 | 1.06 | 0.87 | 0.36 | 0.10 | 2.00 | 7.74 / 7.62 | 9.93 | 94.7 |
    | c1p: c1; pair 120/0.5 | 1.37 | 0.89 | 1.00 | 0.42 | 0.09 | 1.96 | 8.23 / 8.36 | 9.96 | 135.6 |
    | c1s: c1; stage-2 loads 40/1.0, 20/1.0 | not run | | | | | | 8.56 / 8.44 | 9.96 | 117.9 |
    | c1ps: c1p; stage-2 loads 40/1.0, 20/1.0 | not run | | | | | | 9.76 / 9.76 | failed | 135.3 |
    | vA: c1; stage-2 loads 28/0.7, 14/0.7 | 1.69 | 0.81 | 0.75 | 0.37 | 0.10 | 2.05 | 7.50 / 7.39 | 9.92 | 117.9 |
    | vB: 90/1.2, 45/1.2; stage-2 loads 28/0.7, 14/0.7 | 1.70 | 0.89 | 0.71 | 0.36 | 0.09 | 2.08 | 7.17 / 7.07 | 9.91 | 117.7 |
    | vC: 80/1.6, 40/1.6 (W/L 50) | 1.70 | 0.74 | 0.79 | 0.32 | 0.09 | 2.04 | 7.44 / 7.33 | 9.92 | 91.2 |
    | vD: c1; stage-1 tail 40/0.5 (100 uA) | not run | | | | | | 6.54 / 6.44 | 9.91 | 106.6 |
    | vG: vC; stage-2 loads 28/0.7, 14/0.7 | not run | | | | | | 8.02 / 7.90 | 9.93 | 91.0 |
    | vH: vG; pair 80/0.5 | not run | | | | | | 8.57 / 8.44 | 9.95 | 90.7 |
    | vF: vH; stage-1 tail 36/0.5 (90 uA) | not run | | | | | | 8.32 / 8.19 | 9.94 | 78.8 |
    | vL: vC; tails 16/0.5 and 8/0.5 (40, 20 uA) | not run | | | | | | 6.88 / 6.99 | 9.93 | 79.1 |
    | **vK, applied**: vG; tails 16/0.5 and 8/0.5 | 1.70 | 0.74 | 0.63 | 0.32 | 0.09 | **1.98** | 7.47 / 7.36 | 9.94 | 78.9 |

    c1ps failed: the preamp crossed 0.8 ns after the strobe, the first decision after the step was
    wrong and COMP had not crossed when the run ended (the bench prints no resolve: a failure). The
    cost of each lever is speed, not headroom: the stage-1 loads' gate area loads A1P/A1N, and a
    wider first pair adds to those nodes and to the gates' capacitive divider, which raises every
    later stage's share (c1 to c1p: stage 2 from 0.93 to 1.00 mV), so the pair's own gain (1.69 to
    1.37 mV) came at 1.3 ns of the margin. A lower gm/Id in the stage-1 loads (vC: W/L 50 at L 1.6)
    beat the same-W/L load (c1) at about the same crossing: the loads' gm falls (332 against
    382 uS at 26.5 uA), stage 1's gain rises to 4.9 and every later share falls with it; A1P/A1N
    sit 88 mV lower, which leaves stage 2's tail 79 mV (the smallest headroom, against 118 mV in
    stage 1's tail before). More current in stages 2 and 3 (vL) buys back 0.5 ns, which the wider
    stage-2 loads then use (vK). Applied: vK (spice/preamp.sp): stage-1 loads 80/1.6 and 40/1.6,
    stage-2 loads 28/0.7 and 14/0.7, tails 16/0.5 and 8/0.5 (stages 2 and 3 at 40 and 20 uA).
    Runs for vK: the split above (25 offset searches); `signoff sim signoff/skydualramp.toml
    comparator --corner ss --schematic --samples 0 -j 1` (after `make logic layout`, which writes
    the schematic column signoff reads): offset 0.0049 mV, resolve 9.937 ns, headroom 78.917 mV;
    an op and AC of the preamp alone (scratch deck, balanced about its offset): stage-1 gain 4.9,
    38.1 dB in all, stage 1 at 38 MHz, supply current 151.1 uA against 136.5 uA before (ss, with
    its 10 uA bias); `signoff sim signoff/skydualramp.toml comparator --corner ss --schematic -j 2`
    (30 samples, 11.0 CPU-min): offset sigma 1.649 mV (2.7 at most; the split's 1.98 lies 1.3
    standard errors above it), resolve 9.918 to 9.967 ns over the 30 samples, headroom 63.6 to
    97.0 mV over the samples (78.9 in the nominal run, which the row reads); `signoff sim
    signoff/skydualramp.toml power --corner tt --schematic -j 1` (5.1 CPU-min): column_power
    276.76 uW (300 at most; 231.75 in the README's run of c34112b, not run again here), more than
    the 26 uW that the preamp's 15 uA alone accounts for at 1.8 V; the rest was not traced. Not tried: the standard pfet for the stage-1
    loads alone, and a stage-1 cascode. The drawn column has not been redrawn, so no extracted
    figure exists for vK: item 20's extracted total was 7 % above this schematic split's method
    for the earlier sizing, which would put vK near 2.1 mV.

22. **Item 21's sizing did not resolve on the drawn column** (rows comparator_resolve and
    column_resolve). With vK drawn (layout/column.py: the stage-1 loads in eight rows of three
    fingers), the nominal comparator run on the extracted column at ss (`signoff sim
    signoff/skydualramp.toml comparator --corner ss --samples 0 -j 1`) located the offset
    (-1.069 mV) but printed no resolve: in both resolve runs COMP never left the side it held
    before the step. A scratch copy of that run's deck with probes showed the preamp's outputs
    crossing 6.0 ns after the step but only 12 mV apart at the strobe (9 ns), and the latch
    deciding the old way (B fell with PO above PN): the slower stage 1 leaves the latch less than
    its own memory of the four earlier decisions. The schematic's 1 ns of margin (item 21's
    "crossing") is not enough once A1P/A1N carry their extracted wiring (78 fF a side with these
    loads against 70 fF with the loads applied below, scripts/pair_caps.py). Each variant below was drawn and extracted on a scratch copy and
    run the same way (ss, nominal, extracted; stages 2 and 3 at 40 and 20 uA in all):

    | stage-1 loads | stage-2 loads | resolve_ns | headroom_mv |
    |---|---|---|---|
    | 80/1.6, 40/1.6 (vK) | 28/0.7, 14/0.7 | no figure: wrong first decision | 78.9 |
    | 80/1.6, 40/1.6 (vL) | 20/0.5, 10/0.5 | no figure: wrong first decision | |
    | 120/1.2, 60/1.2 (c1) | 20/0.5, 10/0.5 | no figure: wrong first decision | |
    | 60/0.6, 30/0.6 standard pfet, stage-2 pair lvt | 28/0.7, 14/0.7 | no figure: wrong first decision | |
    | 100/1.0, 50/1.0 | 20/0.5, 10/0.5 | 11.303 | 117.98 |
    | 90/0.9, 45/0.9 | 20/0.5, 10/0.5 | 11.259 | 118.02 |
    | 90/0.9, 45/0.9 | 28/0.7, 14/0.7 | 11.309 | 118.02 |
    | 60/0.6, 30/0.6 (the earlier loads) | 20/0.5, 10/0.5 | 11.197 | 118.3 |

    Then the whole row, 30 fixed-seed samples (`signoff sim signoff/skydualramp.toml comparator
    --corner ss -j 3`, extracted, each sizing drawn):

    | stage-1 loads (stage-2 loads 28/0.7, 14/0.7) | offset sigma, mV | resolve, ns |
    |---|---|---|
    | 90/0.9, 45/0.9 | no figure: sample 9 (offset +0.97 mV) decided wrong after the rising step | no figure |
    | 75/0.75, 37.5/0.75 (applied) | 2.652 | 11.184 to 11.374 |
    | 60/0.6, 30/0.6 | 2.610 | 11.118 to 11.373 |

    Applied: stage-1 loads 75/0.75 and 37.5/0.75 (the first sizing's W/L at 1.56 times its area),
    stage-2 loads 28/0.7 and 14/0.7, tails at 75, 40 and 20 uA. The two 30-sample figures differ
    by less than their standard error (about 13 %), so the runs do not rank the two sizings; by
    item 21's shares (the loads' share falling as 1/sqrt(area): 1.60 mV at 36 um2, about 1.28 at
    56 um2; stage 2 about 0.75) the split by device is about 2.3 mV on the schematic, over review
    R22's 2.2 mV; it was not run for this sizing. Review R22 stays open (signoff/pending). What
    bounds it: the first pair's 1.7 mV, whose larger sizes cost the same speed (item 21, c1p), and
    the latch's memory of its earlier decisions, which sets how much signal the strobe needs; a
    latch that forgets (its internal nodes reset alike whatever it decided) would give the
    preamp's speed back to the offset. Not tried here.

23. **RST did not force COMP low** (review R25). The hold buffer's output was COMP = NOT(QB) with
    QB = NOR(SA, Q), and RST acted only on Q: with RST high Q = 0, so QB = NOT(SA) and COMP
    followed the StrongARM core (COMP = SA) whenever the latch was clocked; whether COMP stayed
    high when RST fell was a race. Fix (spice/latch.sp): the output stage is COMP = NOR(QB, RST)
    (two series PMOS of 3/0.15, two parallel NMOS of 1/0.15), drawn in the latch's rows
    (layout/column.py). Test: tests/test_latch_reset.py runs spice/latch.sp alone at tt with
    +-20 mV decisions under RST and after it: COMP stays below 0.1 V while RST is high, then
    follows each decision; the same deck with the earlier output (RST's devices tied off) sees
    COMP rise to the supply under RST, so the test can tell the two apart.

24. **GP/GN and A1P/A1N were not drawn alike** (layout). In the drawn column of c140ce3, GP had
    33.2 fF to VSS and 1.2 fF to VDD, GN 20.7 and 15.8 fF; to the stage-1 tail 4.5 and 7.4 fF;
    A1P and A1N differed by 2.9 fF in all. Causes: GP's track (1) ran between two VSS tracks and
    GN's (15) between a VSS shield and the VDD track 16; the stage-1 pair contacted GN always on
    the lower poly bar and GP always on the upper; the stage-1 loads' rows all put A1N on the
    lower bars; and each line's track ran from its own lowest to its own highest via. Fix
    (layout/column.py): in N1, P1 and N3, where GP and GN run, the outer tracks 0 and 16 carry the
    same supply (VSS in N1 and N3, VDD in P1), and VDD reaches P1 from P2 on two met4 lines at the
    cell's edges; the pair's rows alternate which gate is contacted below; the load rows alternate
    mirror images; each pair's two tracks (GP/GN, A1P/A1N, TOPP/TOPN) run over the same length.
    The extracted capacitances (`signoff run signoff/column.toml --only drawn`, then
    `python3 scripts/pair_caps.py build/signoff/column/netlists/column.spice`, the column as
    drawn now, with the preamp as applied in item 22), neighbours of 0.3 fF or more:

    | GP to | fF | GN to | fF |
    |---|---|---|---|
    | VSS | 29.51 | VSS | 29.30 |
    | VDD | 6.50 | VDD | 6.61 |
    | stage-1 tail T1 | 4.34 | T1 | 5.09 |
    | A1P (its own drain) | 2.10 | A1N | 1.87 |
    | A1N | 0.78 | A1P | 0.48 |
    | GN | 0.65 | GP | 0.65 |
    | S34 | 0.50 | S34 | 0.24 |
    | TS | 0.39 | TS | 0.08 |
    | total | 46.09 | total | 46.11 |

    | A1P to | fF | A1N to | fF |
    |---|---|---|---|
    | VDD | 23.92 | VDD | 22.87 |
    | A2P | 15.98 | A2N | 15.23 |
    | A1N | 9.73 | A1P | 9.73 |
    | VSS | 8.87 | VSS | 8.96 |
    | T1 | 5.09 | T1 | 5.33 |
    | GP | 2.10 | GN | 1.87 |
    | T2 | 1.42 | T2 | 1.20 |
    | IB | 0.47 | IB | 1.89 |
    | total | 70.39 | total | 69.67 |

    The totals now agree to 0.02 fF (GP/GN) and 0.7 fF (A1P/A1N, on 70 fF: the stage-1 loads'
    eight rows made both larger than the 47.7 / 50.6 fF measured the same way before). What is
    left unequal: the pair's tail coupling (0.75 fF), the sampler driver's lines near the top of
    GP's track (S34, TS, under 0.3 fF each) and IB's bars near A1N.
