* comparator: the whole column (sampler, preamp, latch) at one corner and one mismatch sample.
* Figures: offset_mv (input-referred offset of the column, signed), resolve_ns (worse of the two
* +-0.5 LSB steps about this sample's own offset), headroom_mv (smallest Vds - Vdsat of the preamp's
* saturated devices where the preamp is balanced about its own offset, the state in which the
* comparator decides: an operating point with the gates at VCM leaves a mismatched sample's later
* stages saturated by the amplified offset).
* The headroom is read on a second preamp beside the column (xhr, the preamp's own subcircuit from
* spice/preamp.sp, with its own mismatch draw): the column may be the extracted netlist, whose
* devices extraction renumbers, so they can't be probed by name.  Its gates sit at VCM +- vd/2, vd
* set by a bench-side loop (eloop, gain 1000, off in the transients) that zeroes its output
* difference in a final operating point: the gates' common mode and the preamp's bias are the
* column's (VCM, 10 uA), and capacitance-only extraction leaves the DC operating point as it is.
*
* How it is driven:
*  - VIP, VIN: 0.8 V sources through 5 kohm with 0.5 pF per side (the accumulator model): zero input.
*  - VCM 0.8 V through 50 ohm; IB 10 uA into the column's IB pin.
*  - CLK through 50 ohm, 1 ns edges, 50 ns period (20 MHz); the latch strobes on CLK falling edges.
*  - TS, RST from 0/VDD pulse sources with 0.2 ns edges through 1 kohm (a standard cell's drive).
*    TS high from 0 to 75 ns (sample), RST high from 0 to 10 ns: a defined start of the hold buffer.
*  - RAMP_P, RAMP_N from the bench through 125 ohm each (the ramp line).  Both sit at the code-512
*    level VMID while sampling.  The bench moves them symmetrically: RAMP_P = VMID + x/(2 a_nom),
*    RAMP_N = VMID - x/(2 a_nom), a_nom = 0.985 as in interfaces.md: x is the input-referred
*    top-plate difference that the converter's codes make (each code moves each line by
*    LSB/2/a_nom, i.e. x by one LSB).  The offset is read in those units: x at the first high
*    decision is the input-referred offset (code = 512 + (Vin + offset)/LSB).  (While comparing,
*    the top plates also carry the preamp's gates, so their difference moves by about 0.82 x;
*    that does not move the trip.)  The offset includes the switches' charge injection and every
*    effect in the column, since x is the ramp differential, not the top-plate voltage.
*  - x(t): 0 while sampling, at t0 = 100 ns it moves (1 ns edge) to xa, then every 50 ns one step
*    of xst (1 ns edges; xst = 0 in every run here), and at ts it may jump (1 ns edge) from xa to xb.
*
* Runs (one mismatch sample; signoff keeps it across alterparam and reset):
*  1. to 13. the offset, by bisection: each run samples, moves x to a trial level at t0 and reads
*     the decision of the second strobe after it (CLK falls at 124.5 and 174.5 ns, each 25 ns after
*     a code step's time, as in the converter), held by the hold buffer at 198 ns.  The first
*     strobe still carries the preamp's recovery from the sampling phase, where a sample's own
*     offset saturates it: in a sample with a -5.5 mV offset (extracted column, ss) the first strobe
*     tripped 0.18 mV below the second and every later one, which agree with a slow staircase's
*     trip (-5.37 mV).  The first two runs try -10 mV and +10 mV (about 4 sigma): they must decide
*     low and high, else the trip is outside and no figure is printed.  Eleven halvings then leave
*     an interval of 9.8 uV (small against 0.1 mV); its midpoint is the offset.
*  14. and 15. resolve: the input step is applied at the ramp inputs, like a code step of the
*     converter (it reaches the top plates through Cs, the ramp line's 125 ohm and the source's
*     1 ns edge).  x sits at offset -+ 0.5 LSB (488.3 uV) from t0 for four strobes (settled, COMP
*     must already show the opposite side), then steps at ts = 300 ns to offset +- 0.5 LSB.  CLK
*     falls 9 ns after the step's midpoint (the budget's strobe point, architecture: resolve), so
*     a wrong first decision shows as about 60 ns (the next strobe).  resolve = time from the
*     step's midpoint to COMP crossing VDD/2 the right way; COMP must then stay there through the
*     latch's reset (held) up to 45 ns after the step, else no figure is printed (the row fails).
.include spice/column.sp
.include spice/preamp.sp

.param vmid = 0.35379
.param anom = 0.985
.param t0 = 100n
.param tper = 50n
.param tedge = 1n
.param xa = -10m
.param xb = -10m
.param xst = 0.5m
.param tstep = 300n
.param tclk = 24.5n

vdd vdd 0 {vdd}
ib vdd ib dc 10u
vcms vcms 0 0.8
rcm vcms vcm 50
* accumulator model, zero differential input
vips vips 0 0.8
rip vips vip 5k
cip vip 0 0.5p
vins vins 0 0.8
rin vins vin 5k
cin vin 0 0.5p
* clock: starts high (latch in reset), falls at tclk + k*50 ns
vclk clks 0 pulse({vdd} 0 {tclk} 1n 1n 24n 50n)
rclk clks clk 50
* TS and RST
vts tss 0 pwl(0 {vdd} 75n {vdd} 75.2n 0)
rts tss ts 1k
vrst rsts 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rrst rsts rst 1k
* staircase x(t), in volts of top-plate difference
bx xr 0 v = {xa}*min(max((time-{t0})/{tedge},0),1) + ({xb}-{xa})*min(max((time-{tstep})/{tedge},0),1)
+ + {xst}*( floor(max((time-{t0})/{tper},0)) >= 1 ? floor(max((time-{t0})/{tper},0)) - 1
+   + min((max((time-{t0})/{tper},0) - floor(max((time-{t0})/{tper},0)))*{tper}/{tedge},1) : 0 )
brp rps 0 v = {vmid} + v(xr)/(2*{anom})
brn rns 0 v = {vmid} - v(xr)/(2*{anom})
rrp rps ramp_p 125
rrn rns ramp_n 125
* the code latch's input (estimate)
ccomp comp 0 5f

xcol vdd 0 ib vcm vip vin ramp_p ramp_n ts clk rst comp column

* headroom replica (bench side): the preamp balanced about its own offset at VCM, latch-like loads
ibr vdd ibr dc 10u
xhr vdd 0 ibr inpr innr por pnr preamp
cpor por 0 8f
cpnr pnr 0 8f
einp inpr vcm dcl 0 0.5
einn innr vcm dcl 0 -0.5
eloop dcl 0 pnr por 0

.control
set num_threads=1
let h = 0.48828e-3
* (vectors belong to one run's plot: values carried across runs are kept as variables, set ...)
* The offset runs read only the held decision at 198 ns: their step is left to the truncation-error
* control with at most 0.5 ns (the resolve runs keep 0.05 ns, as they time an edge). On the drawn
* column (extracted) at ss, samples 1 and 12 gave the same offset_mv, resolve_ns and headroom_mv
* to every printed digit with 0.1 ns and 0.5 ns, in 44 s of CPU time against 80 s (sample 1).
* ---- runs 1 and 2: the ends of the search, -10 mV (must decide low) and +10 mV (high) ----
alterparam xst = 0
alterparam xa = -10m
alterparam xb = -10m
reset
tran 0.5n 200n 0 0.5n
let vh = v(vdd)[0]/2
set vhv = "$&vh"
meas tran dlo find v(comp) at=198n
let oklo = dlo lt vh
set oklov = "$&oklo"
alterparam xa = 10m
alterparam xb = 10m
reset
tran 0.5n 200n 0 0.5n
meas tran dhi find v(comp) at=198n
let okhi = dhi gt $vhv
set okhiv = "$&okhi"
* ---- runs 3 to 13: bisection of [-10 mV, +10 mV] ----
set lov = "-10e-3"
set hiv = "10e-3"
repeat 11
  let mid = ($lov + $hiv)/2
  set midv = "$&mid"
  alterparam xa = $midv
  alterparam xb = $midv
  reset
  tran 0.5n 200n 0 0.5n
  meas tran dmid find v(comp) at=198n
  if dmid gt $vhv
    set hiv = "$midv"
  else
    set lov = "$midv"
  end
end
let x3 = ($lov + $hiv)/2
let lom = $lov*1000
let him = $hiv*1000
echo "trip between (mV): $&lom and $&him"
* both ends must have decided their own way, else the trip lies outside +-10 mV
let ok23 = $oklov and $okhiv
if ok23
  let offset = x3*1000
  echo "offset_mv = $&offset"
else
  echo "ERROR: the trip lies outside -10 mV to +10 mV"
end
* the +-0.5 LSB levels about this sample's offset (LSB/2 = 488.28 uV)
let xlo = x3 - 0.48828e-3
let xhi = x3 + 0.48828e-3
set xlov = "$&xlo"
set xhiv = "$&xhi"
* ---- run 14: from offset - 0.5 LSB (settled) up to offset + 0.5 LSB at 300 ns ----
alterparam xa = $xlov
alterparam xb = $xhiv
alterparam xst = 0
alterparam tclk = 9n
reset
tran 0.1n 360n 0 0.05n
meas tran pre3 find v(comp) at=299n
meas tran tr3 when v(comp)=$vhv rise=1 from=300n
let res_up = (tr3 - 300.5n)*1e9
set res_upv = "$&res_up"
let tw3 = tr3 + 0.5n
meas tran hold3 min v(comp) from=$&tw3 to=345n
let ok3 = (pre3 lt $vhv) and (hold3 gt $vhv)
set ok3v = "$&ok3"
* ---- run 15: from offset + 0.5 LSB (settled) down to offset - 0.5 LSB at 300 ns ----
alterparam xa = $xhiv
alterparam xb = $xlov
reset
tran 0.1n 360n 0 0.05n
meas tran pre4 find v(comp) at=299n
meas tran tr4 when v(comp)=$vhv fall=1 from=300n
let res_dn = (tr4 - 300.5n)*1e9
let tw4 = tr4 + 0.5n
meas tran hold4 max v(comp) from=$&tw4 to=345n
echo "resolve up (ns): $res_upv, down (ns): $&res_dn"
let ok = $ok3v and (pre4 gt $vhv) and (hold4 lt $vhv)
if ok
  let resolve = res_dn
  if $res_upv gt res_dn
    let resolve = $res_upv
  end
  echo "resolve_ns = $&resolve"
else
  echo "ERROR: COMP not settled on the opposite side before the step, or not held after it"
end
* ---- headroom: the replica preamp balanced by the loop in an operating point (the column's own
* sources at t = 0: VCM on its gates' common mode): smallest Vds - Vdsat of its tails, pairs,
* diode and cross-coupled loads ----
alter eloop gain = 1000
op
let pbal = (v(por) - v(pnr))*1000
echo "replica output difference (mV): $&pbal"

let hmin = 10
let hd0 = abs(@m.xhr.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let hv0 = hd0
if hv0 lt hmin
  let hmin = hv0
end
let hd1 = abs(@m.xhr.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xt2.msky130_fd_pr__nfet_01v8[vdsat])
let hv1 = hd1
if hv1 lt hmin
  let hmin = hv1
end
let hd2 = abs(@m.xhr.xt3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xt3.msky130_fd_pr__nfet_01v8[vdsat])
let hv2 = hd2
if hv2 lt hmin
  let hmin = hv2
end
let hd3 = abs(@m.xhr.xb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xb1.msky130_fd_pr__nfet_01v8[vdsat])
let hv3 = hd3
if hv3 lt hmin
  let hmin = hv3
end
let hd4 = abs(@m.xhr.xb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xb2.msky130_fd_pr__nfet_01v8[vdsat])
let hv4 = hd4
if hv4 lt hmin
  let hmin = hv4
end
let hd5 = abs(@m.xhr.xe1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xe1.msky130_fd_pr__nfet_01v8[vdsat])
let hv5 = hd5
if hv5 lt hmin
  let hmin = hv5
end
let hd6 = abs(@m.xhr.xe2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr.xe2.msky130_fd_pr__nfet_01v8[vdsat])
let hv6 = hd6
if hv6 lt hmin
  let hmin = hv6
end
let hd7 = abs(@m.xhr.xa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhr.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let hv7 = hd7
if hv7 lt hmin
  let hmin = hv7
end
let hd8 = abs(@m.xhr.xa2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhr.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let hv8 = hd8
if hv8 lt hmin
  let hmin = hv8
end
let hd9 = abs(@m.xhr.xd11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xd11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv9 = hd9
if hv9 lt hmin
  let hmin = hv9
end
let hd10 = abs(@m.xhr.xd12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xd12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv10 = hd10
if hv10 lt hmin
  let hmin = hv10
end
let hd11 = abs(@m.xhr.xc11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xc11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv11 = hd11
if hv11 lt hmin
  let hmin = hv11
end
let hd12 = abs(@m.xhr.xc12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xc12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv12 = hd12
if hv12 lt hmin
  let hmin = hv12
end
let hd13 = abs(@m.xhr.xd21.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xd21.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv13 = hd13
if hv13 lt hmin
  let hmin = hv13
end
let hd14 = abs(@m.xhr.xd22.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xd22.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv14 = hd14
if hv14 lt hmin
  let hmin = hv14
end
let hd15 = abs(@m.xhr.xc21.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xc21.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv15 = hd15
if hv15 lt hmin
  let hmin = hv15
end
let hd16 = abs(@m.xhr.xc22.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xc22.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv16 = hd16
if hv16 lt hmin
  let hmin = hv16
end
let hd17 = abs(@m.xhr.xd31.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xd31.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv17 = hd17
if hv17 lt hmin
  let hmin = hv17
end
let hd18 = abs(@m.xhr.xd32.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xd32.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv18 = hd18
if hv18 lt hmin
  let hmin = hv18
end
let hd19 = abs(@m.xhr.xc31.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xc31.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv19 = hd19
if hv19 lt hmin
  let hmin = hv19
end
let hd20 = abs(@m.xhr.xc32.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr.xc32.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hv20 = hd20
if hv20 lt hmin
  let hmin = hv20
end
let hmv = hmin*1000
echo "headroom_mv = $&hmv"
.endc
.end
