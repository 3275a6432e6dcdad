* gain_split: the ramp generator's untrimmed full-scale gain split by source (review R26), one
* mismatch sample a run: `make gain-split` runs it at tt, ss and ff with 30 fixed-seed samples
* (benches/crossings.toml; outside CI, its figures recorded in docs/notes/ramp.md).
* The servo (trim code 32) sinks IRAMP from the array; the array's inputs all low (code 0), then all
* high (code 1023), each solved as an operating point. Buffers are left out: they add no step.
* Figures, in % (each 0 for the design's ideal ratios):
*   gain_pct    the differential full-scale swing at RP, RN, (RP - RN)(1023) - (RP - RN)(0), against
*               2 * 1023 design steps, VREF * K * (N_L + r_M) / (N_S * M_REF)
*               = 0.5 * 4 * 3.0462 / (87 * 136) V (spice/ramp_array.sp; r_M = R_M / R_u at tt, 27 C)
*   opamp_pct   V(S) / VREF - 1: the op-amp's offset, on VREF
*   mp_pct      I(MP1) / (4 I(MP0)) - 1: the copy outside the loop (MP1 is four copies of MP0)
*   mir_pct     IRAMP / I(MP1) - 1: the output mirror's ratio at code 32 (768 + 32 : 800)
*   arr_pct     the current that the 1023 units steer, against 1023/136 of IRAMP: the array against
*               its 136-unit reference diode
*   rl_pct      R_L with R_M (the mean of the pair, from its swing and current) against 3.0462/87 of
*               R_S (R_M's temperature coefficient moves it: it is meant to, spice/ramp_array.sp)
* gain_pct is about the sum of the other five. VREF is ideal here (the bench's source).
vdd vdd 0 {vdd}
ib vdd ib 10u
vref vref 0 0.5
* trim code 32: TRIM5 high, the rest low
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vtr4 trim4 0 0
vtr5 trim5 0 {vdd}
xs vdd 0 ib vref trim0 trim1 trim2 trim3 trim4 trim5 iramps vtoi_servo
* IRAMP's current, servo to array
vmi iramp iramps 0
* every T and B input on one node: 0 V is code 0, vdd is code 1023
vt tall 0 0
xa vdd 0 iramp tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall
+ tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall
+ tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall
+ tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall
+ tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall
+ tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall
+ tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall tall rp rn
+ ramp_array
.control
set num_threads=1
op
let vs = v(xs.s)
let i0 = @m.xs.xloop.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
let i1 = @m.xs.xloop.xmp1c.msky130_fd_pr__pfet_01v8_lvt[id]
let ir = i(vmi)
let rp0 = v(rp)
let rn0 = v(rn)
* the current into each load, through its last resistor unit (to VSS)
let irp0 = @r.xa.xrlp3.rbody[i]
let irn0 = @r.xa.xrln3.rbody[i]
let vv = v(vdd)
alter vt dc = vv
op
let rp1 = v(rp)
let rn1 = v(rn)
let irp1 = @r.xa.xrlp3.rbody[i]
let irn1 = @r.xa.xrln3.rbody[i]
let swing = (rp1 - rn1) - (op1.rp0 - op1.rn0)
let gain_pct = 100 * (swing / (2 * 1023 * 0.5 * 4 * 3.0462 / (87 * 136)) - 1)
let opamp_pct = 100 * (op1.vs / 0.5 - 1)
let rs = op1.vs / abs(op1.i0)
let mp_pct = 100 * (abs(op1.i1 / (4 * op1.i0)) - 1)
let mir_pct = 100 * (abs(op1.ir / op1.i1) - 1)
let dip = abs(irp1 - op1.irp0)
let din = abs(irn1 - op1.irn0)
let arr_pct = 100 * ((dip + din) / 2 / (abs(op1.ir) * 1023 / 136) - 1)
let rlp = (rp1 - op1.rp0) / dip
let rln = (op1.rn0 - rn1) / din
let rl_pct = 100 * ((rlp + rln) / 2 / (rs * 3.0462 / 87) - 1)
echo "gain_pct = $&gain_pct"
echo "opamp_pct = $&opamp_pct"
echo "mp_pct = $&mp_pct"
echo "mir_pct = $&mir_pct"
echo "arr_pct = $&arr_pct"
echo "rl_pct = $&rl_pct"
.endc
.end
