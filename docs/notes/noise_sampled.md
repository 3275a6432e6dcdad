# The ramp lines' noise in the sample and at the decision (review R28)

Finding R28: the noise bench counted the ramp lines' noise once, at the decision on code 512. The
sampling capacitors' bottom plates sit on the lines when S1/S2 open, so each plate stores
Cs*(Vin - Vr(t_s)): the lines' noise at the sampling instant is frozen into the charge, and at the
decision it is independent of the lines' noise then. At code 512 the noise common to all units
(servo, reference diode: IRAMP's) cancels in RAMP_P - RAMP_N; near the ends of the ramp (RP carries
k units, RN 1023 - k) it does not.

## What benches/noise.sp counts now

Its header has the details. In short:

- `preamp_mv`, `ktc_mv` as before (the column xcol in hold on ideal, noiseless lines; kT/C from the
  lone Cs and the run's temperature).
- `ramps_sampled_mv`: the lines' noise frozen into the sample. A second column, xcol2, tracks (TS
  high: S1/S2 on, S3/S4 holding the gates at VCM, S5/S6 off) on the generator's lines at code 512,
  the DAC's code while TS is high (rtl/adc_ctrl.sv, clock 0 to clock 2 falling). The
  .noise of its capacitor voltage difference, (TOPP - RAMP_N) - (TOPN - RAMP_P), per volt of
  differential input, less in power that of xcol tracking on ideal lines (the switches' own kT/C,
  which `ktc_mv` counts), is the lines' share. It refers to the input times a_nom = 0.985: the charge
  the lines freeze is Cs times their share of the capacitor voltage, while a volt of input puts
  Cs + Cp on the top plate (the decision part uses the same a_nom).
- `ramps_decision_mv_c16`, `_c512`, `_c1007`: xcol2 holds on the generator's lines set to that code
  from DC levels (T and B inputs); what its preamp-output .noise adds to `preamp_mv`, in power.
- `input_mv_cK` = sqrt(ktc^2 + preamp^2 + ramps_sampled^2 + ramps_decision_cK^2); `worst_code`, the
  largest; `input_mv` and `ramps_mv` (sqrt(ramps_sampled^2 + ramps_decision^2)) at that code.
- `ktc_track_mv`: a check, counted nowhere: xcol's own track-mode .noise, its switches' kT/C as the
  kit's models give it.
- The lines carry the channel's load (spice/channel.sp): 31 ohm and 2 x 150 fF of metal, 32 pF of
  MIM (16 x cap_mim_m3_1 31.5 x 31.5) at the columns, and the other 63 columns (spice/column_load.sp
  on the same TS: tracking on their inputs while TS is high, floating in hold). The former bench had
  125 ohm of line, no line capacitors and a fixed 64-column load.
- Both parts are integrated from 1 kHz to 10 GHz and added in power with no correlation between the
  two instants: conservative, since noise slower than the time from the sample to the decision
  ((k + 1) x 50 ns after TS falls: 0.85 us at code 16, 25.7 us at 512, 50.4 us at 1007) is held in
  both and partly cancels. The inputs are ideal sources, which pass a wider band of the lines' noise
  into the sample than the accumulator's 5 kohm would.
- A failed .ac or .noise, or a power difference negative beyond the six-digit rounding of the values
  carried between analyses, ends the run with ngspice's exit status 1 and no `input_mv`.

The sampled part is taken at code 512 only, because every conversion (full or preset, trim
conversions included) samples with the DAC at 512. Taken with the DAC at code 16 or 1007 while
tracking, which no conversion does, it would read 0.154 mV against 0.137 mV at 512 (deck edited in
a scratch copy, `.param code` of the track step; schematic column, tt, 1.8 V, 27 C, run through the
tests' deck builder on the working tree before ed63f47, the same circuit and analyses).

## Figures

Runs: `signoff sim signoff/skydualramp.toml noise --corner tt -j 1` and the same with `--corner ss`
(1.62 V; the row runs 0 and 85 C) on ed63f47 (branch wip-r28), after `make logic layout`: drawn
column extracted, generator schematic. mV rms.

| figure | tt 0 C | tt 85 C | ss 0 C | ss 85 C |
|---|---|---|---|---|
| preamp_mv | 0.09639 | 0.11321 | 0.12957 | 0.13675 |
| ktc_mv | 0.08689 | 0.09949 | 0.08119 | 0.09297 |
| ktc_track_mv (check) | 0.07530 | 0.08700 | 0.07089 | 0.08214 |
| ramps_sampled_mv (code 512) | 0.13137 | 0.14773 | 0.12445 | 0.14101 |
| ramps_decision_mv_c16 | 0.14190 | 0.15161 | 0.13859 | 0.15072 |
| ramps_decision_mv_c512 | 0.12248 | 0.13480 | 0.11633 | 0.13228 |
| ramps_decision_mv_c1007 | 0.14194 | 0.15165 | 0.13863 | 0.15076 |
| input_mv_c16 | 0.23288 | 0.25986 | 0.24099 | 0.26447 |
| input_mv_c512 | 0.22159 | 0.25042 | 0.22892 | 0.25441 |
| input_mv_c1007 | 0.23290 | 0.25988 | 0.24102 | 0.26449 |
| worst_code | 1007 | 1007 | 1007 | 1007 |
| ramps_mv (worst code) | 0.1934 | 0.21171 | 0.1863 | 0.20643 |
| input_mv | 0.2329 | 0.25988 | 0.24102 | 0.26449 |

Codes 16 and 1007 differ in the fifth digit only (the generator's halves are symmetric); 1007 is the
larger at every run.

The same bench before this change, `signoff sim ... noise --corner tt -j 1` on 7536ea6 (the decision
part at code 512 alone, the former line load): ramps_mv 0.1154 / 0.1262, preamp_mv 0.0963 / 0.1132,
input_mv 0.1736 / 0.1965 at 0 / 85 C. The corrected worst total is 0.2645 mV (ss, 85 C), under the
row's 0.45 mV and the review's 0.40 mV aim. The generator's part is now 1.5 to 2 times the preamp's at
every run (0.193 against 0.096 at tt 0 C; 0.206 against 0.137 at ss 85 C): review R17's balance is
not met at any of the four runs.

What the lines' part holds besides the generator (deck edited in a scratch copy: the generator's
outputs replaced by ideal sources, the line metal, line capacitors and 63 columns kept; schematic
column, tt, 1.8 V, 27 C, the tests' deck builder, working tree before ed63f47): sampled 0.0035 mV,
decision 0.0069 mV at each code, against 0.137 and 0.139 to 0.155 mV with the generator in the same
set-up. The lines' part is the generator's.

`ktc_track_mv` reads 0.87 to 0.88 of `ktc_mv` at every run: the switches' channel noise in the kit's
models, with Vds = 0, integrates to less than kT/(Cs + Cp). The bench keeps counting the analytic
`ktc_mv`; the sampled part is the power difference against this track-mode reference, so the
switches are not counted twice either way.

CPU (one thread, a machine shared with other runs): 138 s at tt 0 C and 102 s at tt 85 C (ngspice on
the two run folders' decks again under /usr/bin/time); about 97 and 99 s at ss 0 and 85 C (the run
folders' times). The former bench took about 50 s a run.

## Tests (tests/test_column_benches.py, test_noise_*)

- On the generator (schematic column, tt, 27 C): every `input_mv_cK` is the power sum of its
  printed parts to 1e-4, the worst code is the largest total's, `ramps_mv` the power sum of the
  sampled part and the worst code's decision part; kT/C at 300.15 K; the generator's parts above
  0.02 mV; the lines' DC levels at each code (an operating point added in the test) show RP - RN =
  (2k - 1023) units of 0.45 to 0.56 mV, and codes 16 and 1007 mirror each other within half a unit
  (the B bits count at 1007).
- A known line noise (the generator left out, the measured column on ideal lines plus a 7.96 Mohm
  resistor's kT/C on 1 pF times a gain set by the code, in its RAMP_P feed): each part equals
  a_nom * gain * sqrt(kT/1 pF) over 1 kHz to 10 GHz within 0.5 %; with gains 3 / 0 / 1 at codes
  16 / 512 / 1007 the sampled part and code 512's decision part read zero and code 16 is the worst;
  with 1 / 2 / 3 at 85 C code 1007 is the worst and kT/C follows 358.15 K.
- A failed track-mode .noise and a negative sampled power difference (the known noise on the
  reference column's line) each end the run with a non-zero exit status, an ERROR line and no
  `ramps_sampled_mv` or `input_mv`.

`python3 -m pytest -q tests/test_column_benches.py -k noise` on the commit that adds this note:
5 passed, 162 s (they took two deck runs of about 50 s before). The other tests of that file and
tests/test_tracking_bench.py, tests/test_latch_reset.py, which share its deck runner: 12 passed,
1 xfailed (the listed cp_ff miss).

## In the sign-off

The clean-clone `.ci/run` of 3faf604 (the README's tables; the same circuit as the runs above:
drawn column extracted, generator schematic) read the same figures: input_mv 0.2329 / 0.2599 mV at
tt (0 / 85 C) and 0.2410 / 0.2645 at ss, the worst code 1007 at every run; ramps_mv 0.193 / 0.212
against preamp_mv 0.096 / 0.113 at tt, 0.186 / 0.206 against 0.130 / 0.137 at ss (row input_noise
met; review R17's balance not met, signoff/pending, noise_balance). The bench took 9.1 CPU-minutes
over its four runs (`make times`).
