# skydualramp

A 10-bit fully differential dual-ramp column ADC hard macro in SKY130 (sky130A, 1.8 V devices) for
the time-delay-integration line sensor of a lens-less optofluidic cell microscope. One
current-steering ramp generator steers each of its 1023 unit currents into one of two matched
res_high_po loads (each with a short metal part that sets the step's temperature coefficient), so
that a rising and a falling ramp take equal steps; each column samples Vi+
and Vi- on the top plates of two 1 pF MIM capacitors whose bottom plates ride the two ramps, and a
three-stage preamplifier and a latch stop a shared counter's code when the top plates cross. The
input must stay still from TS falling until the conversion ends; a change then couples into the
held sample through the open sampling switches (about 4 mV of the held difference, some 4 LSB, per
volt of input step: the gain bench's held run at tt, 1.62 V, 85 C, drawn column extracted, on
f5f6882). Each
ramp line carries 32 pF of MIM at the columns, which holds it steady while the 64 columns' switches
open (docs/notes.md item 17).
It converts at 19.49 kS/s (1026 clocks at 20 MHz) with a 1.0 V differential full scale, from 1.62
to 1.98 V and 0 to 85 C.

```
 VREF IB_SRV TRIM[5:0]        T[126:0] B[2:0] (DAC code)                   CLK RST_N PRESET[9:0]
   |     |      |                  ^                                         |
 +-v-----v------v--+  IRAMP  +-----+-----------+  RP  +-----------+ RAMP_N  +---------------------+
 | vtoi_servo      |-------->| ramp_array      |----->|ramp_buffer|-------->| column              |
 | 2-stage op-amp  |         | 127 unary + 3   |  RN  |  x2 PMOS  | RAMP_P  |  sampler: 6 TG,     |
 | + res_high_po   |         | binary cells,   |----->|  input,   |-------->|   2 x Cs = 1 pF MIM |
 +-----------------+         | res_high_po RL  |      |  Miller   |    |    |  preamp: 3 stages   |
                             +-----------------+      +-----------+    |    |  latch + hold       |
                               63 lumped columns (bench load)      <---+    +----------+----------+
                                                                                       | COMP
                                                                             +---------v----------+
                                                                             | logic (SystemVerilog|
                                                                             | through d_cosim):   |
                                                                             | adc_ctrl, code_latch|
                                                                             +--------------------+
```

## Results

The tables below are those that `.ci/run` printed (spec/table.md of build/signoff/skydualramp and
build/signoff/column) on a clean clone of commit c988d1d with an empty HOME, on 8 cores, on
2026-12-26: 45 minutes in all, 292.1 CPU-minutes of benches in 83 runs, the longest run 13.3
minutes (`make times`). The commits after c988d1d change only documents (this README, docs/notes/ramp.md,
docs/review.md, signoff/pending), except bdc3d3b: tests/test_servo_startup.py runs ngspice through
the column benches' shared runner with the same cases and assertions (pytest alone: 136 passed,
1 xfailed; not a CI run), and one comment in scripts/gen_ramp.py is derived (the netlists are
unchanged). The channel simulates the drawn
column, extracted (capacitance only), with the ramp generator's blocks as schematics (signoff's
status says "schematic" wherever a run holds a block not yet drawn). Of the channel's five open
rows, four are the model's, the logic bench's and the flow's, none of them built yet; the fifth is
review R26's bar on the generator's untrimmed gain over mismatch (1.65 % against 0.65 %), with
three recorded attempts in signoff/pending. The gain bench locates each crossing from the
top-plate differences read before the logic moves the input on (docs/notes.md item 18), and each
load of the generator ends in a short metal resistor whose temperature coefficient takes out the
column's rise of gain with temperature (docs/notes.md, gain attempt 10). The noise row reads the
noise bench of review R28, which counts the ramp lines' noise frozen into the sample and at the
decision near both ends of the ramp. The start-up row reads the current that the array steers,
v(RP) + v(RN), from a cold start with the supply ramped in 1 us, until it stays within 0.5 % of its
settled value (benches/servo.sp); a start-up path in the servo and a reference diode at four times
the current bring it there in 5.8 to 6.7 us (docs/notes/ramp.md item 26).

The channel (signoff/skydualramp.toml, kind models), verdict SIGNOFF OPEN:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset, sigma over a fixed-seed mismatch run | at most 2.7 | 2.652 | mV | ss, sigma of 30 samples | 2.652 | 2.652 | met |
| every sample resolves +-0.5 LSB about its own offset: input step to valid held output | at most 12 | 11.374 | ns | ss sample 25 | 11.184 | 11.374 | met |
| worst \|DNL\| over all 1024 codes of the rising ramp, the falling ramp and their difference | at most 0.7 | 0.00096068 | LSB | ss | 0.00023667 | 0.00096068 | met on the schematic |
| the same over a fixed-seed mismatch run; every sample holds | at most 0.7 | 0.17339 | LSB | tt sample 2 | 0.069212 | 0.17339 | met on the schematic |
| rising and falling full-scale swings agree | at most 1 | 1.7101e-08 | % | ff | 0 | 1.7101e-08 | met on the schematic |
| the same over a fixed-seed mismatch run; every sample holds | at most 1 | 0.74417 | % | tt sample 12 | 0.0079188 | 0.74417 | met on the schematic |
| gain error at every supply and temperature with the trim held from 1.8 V and 27 C | at least -0.4, at most 0.4 | 0.2371 | % | ff temp=85 vdd=1.62 | -0.1125 | 0.2371 | met on the schematic |
| largest change of the ramp current for one trim code, over all 64 codes | at most 0.25 | 0.13022 | % | ff | 0.13019 | 0.13022 | met on the schematic |
| conversions of -0.45 V and +0.45 V after the trim and after subtracting the zero-input code | at most 4 | 0.2 | LSB | tt | 0.2 | 0.2 | met on the schematic |
| eight differential inputs from -0.4 V to +0.4 V after the trim and after subtracting the zero-input code | at most 4 | 1.4 | LSB | ff | 0.8 | 1.4 | met on the schematic |
| input-referred noise, an estimate from .noise plus kT/C | at most 0.45 | 0.26774 | mV rms | ss temp=85 | 0.23528 | 0.26774 | met on the schematic |
| each ramp buffer under full column load | at least 55 | 68.794 | deg | ss | 68.794 | 70.521 | met on the schematic |
| a one-LSB ramp step settles to 0.25 LSB under full column load | at most 20 | 15.826 | ns | ss | 14.014 | 15.826 | met on the schematic |
| loop phase margin of the V-to-I servo | at least 55 | 73.355 | deg | ff | 73.355 | 76.636 | met on the schematic |
| from the supply ramp's end until the ramp current is within 0.5% of its final value | at most 10 | 6.6958 | us | tt | 5.8085 | 6.6958 | met on the schematic |
| column_power | at most 300 | 257.37 | uW | tt | 257.37 | 257.37 | met on the schematic |
| ramp_power | at most 8 | 3.3891 | mW | tt | 3.3891 | 3.3891 | met on the schematic |
| the real-number model, with block parameters simulated at the same corner, against transistor codes | at most 1 |  | LSB |  |  |  | not measured |
| worst \|INL\| over all codes, on the model | at most 2 |  | LSB |  |  |  | not measured (stretch) |
| coherent 1.32 kHz sine at 19.49 kS/s, on the model | at least 56 |  | dB |  |  |  | not measured (stretch) |
| self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing, DRC and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| R1: the trim code found at each corner lies inside 20 to 41: from there the trim (codes 0 to 63 of 1/800) reaches +-4 sigma of review R26's 0.65 % both ways | at least 20, at most 41 | 23 |  | ss | 23 | 38 | met on the schematic |
| R26: the generator's untrimmed full-scale gain (trim code 32) over the ramp bench's mismatch samples: sigma at most 0.65 %, so that +-4 sigma lies inside the trim's range from review R1's codes | at most 0.65 | 1.6535 | % | tt, sigma of 16 samples | 1.6535 | 1.6535 | missed on the schematic |
| R2: the 0.26 V ramp-start jump under full load settles to 0.25 LSB before the first counted strobe | at most 175 | 50.42 | ns | tt | 44.457 | 50.42 | met on the schematic |
| R2: -0.49 V converts (code about 10) within the conversion rows' 4 LSB, after the jump and blanking | at least -4, at most 4 | -1.24 | LSB | ss | -1.24 | -0.24 | met on the schematic |
| R4: +0.1 V reads +102 within 1 LSB about the zero-input code | at least 101.4, at most 103.4 | 102 |  | tt | 102 | 102 | met on the schematic |
| R4: -0.1 V reads -102 within 1 LSB about the zero-input code | at least -103.4, at most -101.4 | -103 |  | tt | -103 | -102 | met on the schematic |
| R5: the ramp lines' differential error at TS falling, against their settled value, at +-0.45 V | at most 0.1 | 0.0266 | LSB | ss | 0.0142 | 0.0266 | met on the schematic |
| R5: the sampling kick of 64 columns settles to 0.1 LSB before TS falls (buffer bench load) | at most 75 | 64.759 | ns | ss | 47.721 | 64.759 | met on the schematic |
| R6: smallest Vds - Vdsat of the column's saturated devices | at least 50 | 118.12 | mV | ss | 118.12 | 118.12 | met |
| R6: smallest Vds - Vdsat of the buffer's saturated devices | at least 50 | 54.239 | mV | ss | 54.239 | 54.239 | met on the schematic |
| R7: S1's resistance over 0.55 to 1.3 V | at most 3 | 2.7293 | kohm | ss | 2.7293 | 2.7293 | met |
| R21: the top plates' difference 1 ns before TS falls against the input, a full-scale sample after the opposite one | at most 0.1 | 0.0096256 | LSB | ss | 0.0002048 | 0.0096256 | met |
| hold droop: change of the top-plate difference over the 51.3 us ramp phase, 1.3 V and 0.3 V sampled | at most 0.1 | 0.082736 | LSB | ff vdd=1.62 | 0.0058366 | 0.082736 | met |

The drawn column (signoff/column.toml, kind analog: KLayout and Magic DRC, netgen LVS,
capacitance extraction; the planted layout fault caught by LVS), verdict SIGNOFF PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the drawn column resolves +-0.5 LSB about its own offset, input step to valid held output, extracted | at most 12 | 11.248 | ns | ss | 9.9971 | 11.248 | met |
| column pitch: the drawn column's width (the dual-slope paper's column is 14 um wide) | at most 14 | 10 | um | the bounding box of column | 10 | 10 | met (stretch) |

[signoff/pending](signoff/pending) holds everything that is not met or not built, with its figure
and reason, and CI prints that list.

## Set-up on a fresh machine

Two commands do it all:

    make demo            # one conversion at typical (tt, 1.8 V, 27 C), printing the code
    make test            # the measurement tests, the logic build and the whole sign-off

`make demo VIN=0.123` converts a chosen differential input (volts); outside +-0.5 V it says so and
the code saturates; a value that is not a number is refused. A demo conversion takes about 3
minutes on one core (1 minute 51 s for +0.1 V at tt, code 614 at the untrimmed code 32, on an
8-core machine shared with other simulations, the drawn column's extraction included: `make demo`
on the circuit of fd7781e; about 10 s more to build the logic the first time): a
transistor-level channel of about 2000 devices in ngspice, 29 clocks of 50 ns (three of tracking,
TS high for 125 ns from clock 0 rising to clock 2 falling, then the ramp's window).

The project needs, on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF
PASS is signed off), ngspice 45 with its d_cosim and vlnggen, Verilator, Icarus Verilog, KLayout
with its Python module (in $PYTHON_EXE), Magic and netgen, Python 3 with pytest (CI installs it),
and the sky130A kit under $PDK_ROOT. `.ci/run` installs what is missing from the package
registries, and fails where a tool can't be had.

`make test` signs off two configurations: signoff/column.toml (kind analog: the drawn column, its
DRC in KLayout and Magic, LVS in netgen, capacitance extraction and its resolve row on the
extracted netlist) and signoff/skydualramp.toml (kind models: every locked row on the channel,
whose column is the drawn one, extracted, and whose ramp generator is schematic). Longer runs stay outside CI, each a make target whose result is recorded in docs/:
`make ramp-tran` (the ramp's transfer at the converter's timing against the static ramp bench),
`make crossings` and `make drift` (docs/crossings.md), `make full-length` and `make
trim-mismatch` (docs/notes.md), `make gain-split` (the generator's untrimmed gain split by source
over mismatch, docs/notes/ramp.md), and `make layout-plot` (docs/column_layout.png).

## What is where

| path | what |
|---|---|
| spice/ | the blocks, one subcircuit a file: vtoi_servo, ramp_array, ramp_buffer, sampler, preamp, latch; the levels column, ramp_gen, channel; column_load (the bench's 63 lumped columns) |
| rtl/ | the logic: adc_ctrl (phases, counter with preset and window, blanking, thermometer decoder), code_latch |
| tb/channel_seq.sv | bench only: the logic's wrapper for d_cosim, the conversion sequence and the trim search task |
| benches/ | the ngspice decks and the command benches (convert.py: trim, gain, convert, power, demo, full_length, trim_mismatch; channel.py: decks and readings; ramp_static.py and ramp_decks.py: the ramp bench and its transient check; crossings.toml: the crossings, drift and gain-split runs) |
| scripts/ | generators of spice/channel.sp and of the ramp array's files; bench_times.py; pair_caps.py (a differential pair's extracted capacitances side by side, docs/notes/column.md item 24) |
| layout/ | column.py, the drawn column (klayout.db; `make layout` writes build/layout/column.gds), and plot.py |
| signoff/ | the two sign-off configurations, the locked limits (copies, as locked), ramp_tran.toml (outside CI) and the pending list |
| tests/ | tests of the project's own measurement code; tests/cases holds their self-made inputs |
| docs/ | design notes (failures with cause and fix), the review table, the block notes |

Generated files say so in their first lines, and name their generator (scripts/).
