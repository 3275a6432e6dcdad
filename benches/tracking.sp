* tracking: the sampler's tracking memory (review R21) at one corner.
* Figures:
*   tracking_rise_lsb   the top-plate difference TOPP - TOPN, 1 ns before TS falls, less the input
*                       difference VIP - VIN at the accumulator's source, in LSB (976.6 uV at the
*                       comparator), when +0.5 V (full scale) is sampled after -0.5 V;
*   tracking_fall_lsb   the same when -0.5 V is sampled after +0.5 V;
*   tracking_error_lsb  the larger magnitude of the two (row review_r21_tracking).
* With S1/S2 closed no current flows at DC, so a settled plate equals its input: what is left at the
* sampling instant is the memory of the previous sample (a ghost of the previous line in a TDI
* sensor), not a gain.
* How it is driven (the converter's timing, architecture and rtl/adc_ctrl.sv):
*  - VIP, VIN from the accumulator model: 5 kohm and 0.5 pF a side, VCM +- vd/2. The previous
*    sample (-vd) is the operating point with TS high; TS falls at 125 ns (the hold of the previous
*    conversion), the input moves to +vd at 200 ns (150 ns before the next clock 0, as the logic
*    moves it), TS rises at 350 ns (clock 0) and falls at 475 ns (clock 2 falling): 125 ns of
*    tracking. TS from a 0/VDD source with 1 ns edges through 1 kohm (a standard cell's drive).
*  - RAMP_P, RAMP_N at the code-512 level through 125 ohm each (the ramp line); VCM 0.8 V through
*    50 ohm; IB 10 uA; CLK high (the latch in reset), RST low.
* The column is the drawn one as signoff supplies it (extracted wiring); the bench reaches the top
* plates by hierarchical name (xcol.topp), which ngspice's flattening joins to the column's nets.
.include spice/column.sp

.param vd = 0.5
vdd vdd 0 {vdd}
vcms vcms 0 0.8
rcm vcms vcm 50
vrp rps 0 0.35379
rrp rps ramp_p 125
vrn rns 0 0.35379
rrn rns ramp_n 125
* the accumulator model
vips vips 0 pwl(0 {0.8 - vd/2} 200n {0.8 - vd/2} 201n {0.8 + vd/2})
rips vips vip 5k
cips vip 0 0.5p
vins vins 0 pwl(0 {0.8 + vd/2} 200n {0.8 + vd/2} 201n {0.8 - vd/2})
rins vins vin 5k
cins vin 0 0.5p
vts tss 0 pwl(0 {vdd} 125n {vdd} 126n 0 350n 0 351n {vdd} 475n {vdd} 476n 0)
rts tss ts 1k
ib vdd ib dc 10u
vclk clk 0 {vdd}
vrst rst 0 0
xcol vdd 0 ib vcm vip vin ramp_p ramp_n ts clk rst comp column
ccomp comp 0 5f

.control
set num_threads=1
* ---- +vd sampled after -vd ----
tran 0.05n 480n 0 0.1n
let vh = v(vdd)[0]/2
set vhv = "$&vh"
* TS at the column must have fallen near 475.5 ns (its source edge through 1 kohm), else no figure
meas tran tsr when v(ts)=$vhv fall=2
let tsok = (tsr gt 475n) and (tsr lt 477n)
if tsok
  let dtopr = v(xcol.topp) - v(xcol.topn)
  meas tran dr find dtopr at=474n
  let dinr = v(vips) - v(vins)
  meas tran ir find dinr at=474n
  let er = (dr - ir)/976.5625e-6
  echo "tracking_rise_lsb = $&er"
  set erv = "$&er"
else
  echo "TS fell at $&tsr s, not near 475.5 ns: no tracking figure"
end
* ---- -vd sampled after +vd ----
alterparam vd = -0.5
reset
tran 0.05n 480n 0 0.1n
meas tran tsf when v(ts)=$vhv fall=2
let tsok2 = (tsf gt 475n) and (tsf lt 477n)
if tsok2
  let dtopf = v(xcol.topp) - v(xcol.topn)
  meas tran df find dtopf at=474n
  let dinf = v(vips) - v(vins)
  meas tran iff find dinf at=474n
  let ef = (df - iff)/976.5625e-6
  echo "tracking_fall_lsb = $&ef"
  let worst = max(abs($erv), abs(ef))
  echo "tracking_error_lsb = $&worst"
else
  echo "TS fell at $&tsf s, not near 475.5 ns: no tracking figure"
end
.endc
.end
