drift_column: the column's gain over supply, on ramp sources (review R16, the column's share)
* Three columns (spice/column.sp: sampler, preamp, latch) sample -0.4 V, 0 V and +0.4 V from the
* accumulator model (5 kohm, 0.5 pF a side, as in the channel bench), at 1.62 V and at 1.98 V, at the
* run's temperature. Their bottom plates ride the same two ramp sources: code 512 while sampling,
* the jump to code 0 after the sample, then a straight ramp to code 1023 over 10.24 us (10 mV/us a
* line, about five times the converter's rate; the top plates' droop over it is small: switch bench,
* 0.002 LSB over 51.3 us at ff, 1.98 V).
* The ramps come through 31 ohm and 0.3 pF of line with 1 ns edges, so the sampled kick and the
* lines' settling are as at a column's pins; the buffers and the other 63 columns are not here, so
* this bench holds the column alone (drift_lines adds the 63 others on the buffered lines, drift_ramp
* holds the generator).
* Each column's crossing is where its top plates are equal, TOPN = TOPP (the latch decides on it);
* the ramp difference D = RAMP_P - RAMP_N there is D* = D_sampled + (VIP - VIN) / a_eff, so
*   rpi = (D*(+0.4) - D*(-0.4)) / 0.8     the ramp volts per input volt, 1/a_eff
* and the converter's gain (codes per volt) goes as rpi over the step. Two diagnostics (no figure
* is derived from them):
*   held   = ((TOPN - TOPP) held after the sample and the jump, -0.4 V minus +0.4 V) / 0.8: the
*            sampled difference per input volt (charge injection of S1, S2 included)
*   atten  = the top-plate difference per ramp volt while the ramps run, read on the 0 V column
*            from 2 us to 9 us: the preamp's input capacitance, joined to the top plates, changes as
*            its pair swings from one side to the other, so held / atten is not rpi
* CLK is held high (latch in reset): the preamp's input is what is read, not the latch.
* Figures:
*   rpi_lo, rpi_hi          1/a_eff at 1.62 V and 1.98 V
*   col_drift_pct           100 * (rpi_hi / rpi_lo - 1): the column's share of the converter's gain
*                           change from 1.62 to 1.98 V (the generator's is in drift_ramp)
*   held_lo, held_hi, atten_lo, atten_hi   the split above
* Printed for the design; no row reads it (benches/crossings.toml, make drift). CPU: about 10 s at one
* corner (one thread).

.include spice/column.sp

.param vsup = {vdd}
.param lsb = 495.7u
.param p512 = {0.1001 + 512*lsb}
.param p0 = 0.1001
.param p1023 = {0.1001 + 1023*lsb}
vdd vdd 0 {vsup}
* bias and VCM as in the channel bench
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 50
cvcm vcm 0 10p
* TS: sample from 0 to 300 ns (1 ns edges, through 1 kohm); RST clears the hold buffer at the start
vts tss 0 pwl(0 {vsup} 300n {vsup} 301n 0)
rts tss ts 1k
vrst rsts 0 pwl(0 {vsup} 20n {vsup} 21n 0)
rrst rsts rst 1k
vclk clk 0 {vsup}
* the ramps: code 512 while sampling, the jump to code 0 at 400 ns, the ramp from 500 ns to 10.74 us
vrp rps 0 pwl(0 {p512} 400n {p512} 401n {p0} 500n {p0} 10.74u {p1023} 11u {p1023})
vrn rns 0 pwl(0 {p512} 400n {p512} 401n {p1023} 500n {p1023} 10.74u {p0} 11u {p0})
rlp rps ramp_p 31
rln rns ramp_n 31
clp1 rps 0 0.15p
clp2 ramp_p 0 0.15p
cln1 rns 0 0.15p
cln2 ramp_n 0 0.15p

* column k samples vd = -0.4, 0, +0.4 V: VIP = 0.8 + vd/2, VIN = 0.8 - vd/2, through 5 kohm, 0.5 pF
.subckt onecol VDD VCM RAMP_P RAMP_N TS CLK RST params: vd2=0
vip vips 0 {0.8 + vd2}
vin vins 0 {0.8 - vd2}
rip vips vip 5k
cip vip 0 0.5p
rin vins vin 5k
cin vin 0 0.5p
ib VDD ib 10u
xcol VDD 0 ib VCM vip vin RAMP_P RAMP_N TS CLK RST comp column
ccomp comp 0 5f
.ends onecol
xm vdd vcm ramp_p ramp_n ts clk rst onecol vd2=-0.2
xz vdd vcm ramp_p ramp_n ts clk rst onecol vd2=0
xp vdd vcm ramp_p ramp_n ts clk rst onecol vd2=0.2

.control
set num_threads=1
set bad = 0
save v(ramp_p) v(ramp_n) v(xm.xcol.topn) v(xm.xcol.topp) v(xz.xcol.topn) v(xz.xcol.topp) v(xp.xcol.topn) v(xp.xcol.topp)
foreach vs 1.62 1.98
  alterparam vsup = $vs
  reset
  tran 2n 11u 0 5n
  let dd = v(ramp_p) - v(ramp_n)
  let em = v(xm.xcol.topn) - v(xm.xcol.topp)
  let ez = v(xz.xcol.topn) - v(xz.xcol.topp)
  let ep = v(xp.xcol.topn) - v(xp.xcol.topp)
  meas tran tcm when em=0 rise=1 from=500n
  meas tran tcz when ez=0 rise=1 from=500n
  meas tran tcp when ep=0 rise=1 from=500n
  if (tcm < 500n) | (tcz < 500n) | (tcp < 500n)
    echo "ERROR: a column did not cross at $vs V"
    set bad = 1
  end
  meas tran dm find dd at=tcm
  meas tran dp find dd at=tcp
  * held difference 80 ns after the jump (before the ramp starts), per input volt
  meas tran hm find em at=480n
  meas tran hp find ep at=480n
  * attenuation: the top-plate difference's slope against D, between 2 us and 9 us (column 0 V)
  meas tran e1 find ez at=2u
  meas tran e2 find ez at=9u
  meas tran d1 find dd at=2u
  meas tran d2 find dd at=9u
  let rpi = (dp - dm)/0.8
  let held = (hm - hp)/0.8
  let att = (e2 - e1)/(d2 - d1)
  if $vs = 1.62
    set rlo = "$&rpi"
    set hlo = "$&held"
    set alo = "$&att"
  else
    set rhi = "$&rpi"
    set hhi = "$&held"
    set ahi = "$&att"
  end
  destroy all
end
if $bad = 1
  quit 1
end
let drift = 100*($rhi/$rlo - 1)
echo "rpi_lo = $rlo"
echo "rpi_hi = $rhi"
echo "held_lo = $hlo"
echo "held_hi = $hhi"
echo "atten_lo = $alo"
echo "atten_hi = $ahi"
echo "col_drift_pct = $&drift"
.endc
.end
