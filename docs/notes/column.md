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

A klayout.db script draws the column 10.00 um wide and 446.7 um tall (docs/column_layout.png, made
by `make layout-plot`: the column cut into three slices, bottom left to top right). Floor plan,
bottom to top: latch NMOS and the clock inverter's NMOS (p-tap guard ring); latch PMOS, then the
preamp's PMOS loads of stages 3, 2, 1 (n-tap ring, n-well); the preamp's NMOS (stage 2 and its tail,
stage 3 and its tail with the bias diode, stage 1's tail, the stage-1 pair) and the sampler's driver
NMOS (p-tap ring); the driver's PMOS and the switches' PMOS halves (n-tap ring); the switches' NMOS
halves (p-tap ring); the two MIM capacitors.
- Rows: each transistor row has its fingers across the column (vertical poly); source and drain
  columns run on li1 to horizontal met1 bars above or below the diffusion; gates are poly bars
  contacted at a row end or both. Every net that leaves a row runs on a vertical met2 track of its
  own (17 tracks, 0.42 um pitch, symmetric about the centre line; the script fails if two nets'
  tracks meet). VDD and VSS run the whole height on the outer tracks; the global inputs (VDD, VSS,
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
  schematic's (fingers of the same total width).

### Sign-off of the drawn column (signoff/column.toml)

`signoff run signoff/column.toml -j 1` (after `make layout`; S3 and S4 NMOS alone, failure 17):
SIGNOFF PASS; 3 min 5 s wall, 3 min 4 s CPU for the whole run (DRC, LVS, extraction, three bench
runs, the fault). DRC clean in KLayout's deck and Magic's rules; LVS matches (netgen, Magic's
flattened extraction); extraction capacitance only: 889 fF of wiring (column.wiring_fF), area
4467.0 um2. The planted layout fault (tests/faults/column_open_top_plate.patch: TOPP's met4 strap
left out) fails LVS. Figures, extracted, nominal:

| corner | resolve_ns (row column_resolve, <= 12) | offset_mv | headroom_mv | bench CPU |
|---|---|---|---|---|
| tt | 10.31 | -0.122 | 152.1 | about 1 min each (the three together under 3 min of CPU) |
| ss | 11.15 | -0.747 | 118.3 | |
| ff | 9.98 | +0.171 | 146.9 | |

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
