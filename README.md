# skydualramp

A 10-bit fully differential dual-ramp column ADC hard macro in SKY130 (sky130A, 1.8 V devices) for
the time-delay-integration line sensor of a lens-less optofluidic cell microscope. One
current-steering ramp generator steers each of its 1023 unit currents into one of two matched
res_high_po loads, so that a rising and a falling ramp take equal steps; each column samples Vi+
and Vi- on the top plates of two 1 pF MIM capacitors whose bottom plates ride the two ramps, and a
three-stage preamplifier and a latch stop a shared counter's code when the top plates cross.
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

Every figure is schematic (no block is drawn yet), from the run named; the whole table is made by
`signoff run signoff/skydualramp.toml` (spec/table.md of build/signoff/skydualramp).
The sign-off run of `.ci/run` on a clean clone of the previous commit (8 cores, 2026-12-23, about 100 minutes) printed this table; every value is schematic. Since that run the logic's reset test was added (`signoff sim signoff/skydualramp.toml logic`: 0 unknowns, logic_reset met), and the ramp DNL rows were put on the pending list; that run ended SIGNOFF FAIL on exactly those three rows, and this commit's CI is expected to end SIGNOFF OPEN (not yet run on a clean clone):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset, sigma over a fixed-seed mismatch run | at most 2.7 | 2.3599 | mV | ss, sigma of 30 samples | 2.3599 | 2.3599 | met on the schematic |
| every sample resolves +-0.5 LSB about its own offset: input step to valid held output | at most 12 | 10.017 | ns | ss sample 24 | 9.9274 | 10.017 | met on the schematic |
| worst \|DNL\| over all 1024 codes of the rising ramp, the falling ramp and their difference | at most 0.7 | 0.87554 | LSB | tt | 0.033115 | 0.87554 | missed on the schematic |
| the same over a fixed-seed mismatch run; every sample holds | at most 0.7 | 3.0928 | LSB | tt sample 13 | 0.11924 | 3.0928 | missed on the schematic |
| rising and falling full-scale swings agree | at most 1 | 0.013516 | % | ff | 0.0069283 | 0.013516 | met on the schematic |
| the same over a fixed-seed mismatch run; every sample holds | at most 1 | 0.47798 | % | tt sample 15 | 0.047234 | 0.47798 | met on the schematic |
| gain error at every supply and temperature with the trim held from 1.8 V and 27 C | at least -0.4, at most 0.4 | 0.4122 | % | tt temp=0 vdd=1.62 | -0.4018 | 0.4122 | missed on the schematic |
| largest change of the ramp current for one trim code, over all 64 codes | at most 0.25 | 0.13035 | % | ff | 0.13011 | 0.13035 | met on the schematic |
| conversions of -0.45 V and +0.45 V after the trim and after subtracting the zero-input code | at most 4 | 1.2 | LSB | tt | 1.2 | 1.2 | met on the schematic |
| eight differential inputs from -0.4 V to +0.4 V after the trim and after subtracting the zero-input code | at most 4 | 1.8 | LSB | ss | 0.8 | 1.8 | met on the schematic |
| input-referred noise, an estimate from .noise plus kT/C | at most 0.45 | 0.42219 | mV rms | tt temp=85 | 0.32397 | 0.42219 | met on the schematic |
| each ramp buffer under full column load | at least 55 | 59.887 | deg | ff | 59.887 | 63.42 | met on the schematic |
| a one-LSB ramp step settles to 0.25 LSB under full column load | at most 20 | 8.0083 | ns | ss | 7.6249 | 8.0083 | met on the schematic |
| loop phase margin of the V-to-I servo | at least 55 | 78.604 | deg | ff | 78.604 | 82.633 | met on the schematic |
| from the supply ramp's end until the ramp current is within 0.5% of its final value | at most 10 | 0.94474 | us | ff | 0.8059 | 0.94474 | met on the schematic |
| column_power | at most 300 | 247.91 | uW | tt | 247.91 | 247.91 | met on the schematic |
| ramp_power | at most 8 | 2.3408 | mW | tt | 2.3408 | 2.3408 | met on the schematic |
| the real-number model, with block parameters simulated at the same corner, against transistor codes | at most 1 |  | LSB |  |  |  | not measured |
| worst \|INL\| over all codes, on the model | at most 2 |  | LSB |  |  |  | not measured (stretch) |
| coherent 1.32 kHz sine at 19.49 kS/s, on the model | at least 56 |  | dB |  |  |  | not measured (stretch) |
| self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing, DRC and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| R1: the trim code found at each corner lies inside 8 to 56, leaving range for mismatch | at least 8, at most 56 | 38 |  | ff | 33 | 38 | met on the schematic |
| R2: the 0.26 V ramp-start jump under full load settles to 0.25 LSB before the first counted strobe | at most 175 | 33.706 | ns | ss | 29.792 | 33.706 | met on the schematic |
| R2: -0.49 V converts (code about 10) within the conversion rows' 4 LSB, after the jump and blanking | at least -4, at most 4 | 1.76 | LSB | ff | -1.24 | 1.76 | met on the schematic |
| R4: +0.1 V reads +102 within 1 LSB about the zero-input code | at least 101.4, at most 103.4 | 103 |  | tt | 103 | 103 | met on the schematic |
| R4: -0.1 V reads -102 within 1 LSB about the zero-input code | at least -103.4, at most -101.4 | -102 |  | tt | -102 | -102 | met on the schematic |
| R5: the ramp lines' differential error at TS falling, against their settled value, at +-0.45 V | at most 0.1 | 0.0387 | LSB | ss | 0.0068 | 0.0387 | met on the schematic |
| R5: the sampling kick of 64 columns settles to 0.1 LSB before TS falls (buffer bench load) | at most 75 | 57.963 | ns | ss | 40.129 | 57.963 | met on the schematic |
| R6: smallest Vds - Vdsat of the column's saturated devices | at least 50 | 117.04 | mV | ss | 117.04 | 117.04 | met on the schematic |
| R6: smallest Vds - Vdsat of the buffer's saturated devices | at least 50 | 51.83 | mV | ss | 51.83 | 51.83 | met on the schematic |
| R7: S1's resistance over 0.55 to 1.3 V | at most 3 | 2.7348 | kohm | ss | 2.7348 | 2.7348 | met on the schematic |

The sign-off's verdict is SIGNOFF OPEN: everything that is not met or not built stands in
[signoff/pending](signoff/pending) with its figure and reason, and CI prints that list.

## Set-up on a fresh machine

Two commands do it all:

    make demo            # one conversion at typical (tt, 1.8 V, 27 C), printing the code
    make test            # the measurement tests, the logic build and the whole sign-off

`make demo VIN=0.123` converts a chosen differential input (volts); outside +-0.5 V it says so and
the code saturates; a value that is not a number is refused. A demo conversion takes about 2
minutes on one core (99 s for +0.1 V at tt, code 615, on an otherwise idle core of an 8-core
machine; about 10 s more to build the logic the first time): a transistor-level channel of about
2000 devices in ngspice, 28 clocks of 50 ns.

The project needs, on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF
PASS is signed off), ngspice 45 with its d_cosim and vlnggen, Verilator, Python 3 with pytest (CI
installs it), and the sky130A kit under $PDK_ROOT. `.ci/run` installs what is missing from the
package registries, and fails where a tool can't be had.

## What is where

| path | what |
|---|---|
| spice/ | the blocks, one subcircuit a file: vtoi_servo, ramp_array, ramp_buffer, sampler, preamp, latch; the levels column, ramp_gen, channel; column_load (the bench's 63 lumped columns) |
| rtl/ | the logic: adc_ctrl (phases, counter with preset and window, blanking, thermometer decoder), code_latch |
| tb/channel_seq.sv | bench only: the logic's wrapper for d_cosim, the conversion sequence and the trim search task |
| benches/ | the ngspice decks and the command benches (convert.py: trim, gain, convert, power, demo; channel.py: decks and readings) |
| scripts/ | generators of spice/channel.sp and of the ramp array's files; bench_times.py |
| signoff/ | the sign-off configuration, the locked limits (a copy, as locked) and the pending list |
| tests/ | tests of the project's own measurement code; tests/cases holds their self-made inputs |
| docs/ | design notes (failures with cause and fix), the review table, the block notes |

Generated files say so in their first lines, and name their generator (scripts/).
