sampling: the column's sampled difference and its transfer to the ramps' crossing, at one corner
* Review R20 (the transfer bows at ss): each mechanism gets a figure on the column as signoff
* supplies it (spice/column.sp with its leaf blocks, or the drawn column extracted).
* Nine inputs vk = -0.45 to +0.45 V in 0.1125 V steps, each on its own column (subcircuit point),
* VIP/VIN = VCM +- vk/2 through the accumulator model (5 kohm, 0.5 pF a side), twice:
*   xa0..xa8  the product's timing: the previous sample is 0 V (TS high from 0 to 50 ns, inputs at
*             VCM), the input moves at 100 ns, 150 ns before TS rises at 250 ns; TS high for 125 ns
*             (clock 0 rising to clock 2 falling), falling at 375 ns
*   xb0..xb8  long tracking: the input at its value from the start and TS high from 0 to 375 ns, so
*             that no memory of a previous sample is left (the reference for mechanism 1)
* TS through 1 kohm with 1 ns edges; each column's RAMP_P/RAMP_N from its own source at the code-512
* level 0.35379 V through 125 ohm; CLK high (latch in reset): the top plates and the preamp that
* S5/S6 join to them are what is read.
* Readings, each column:
*   h     TOPP - TOPN on the plateau after TS falls: S1/S2 open (their channel charge dumped, the
*         plates isolated) and S5/S6 not yet closing: the sampled difference, mechanisms 1 and 2.
*         The plateau's end is found on the run (xa8's TOPP, the highest plate, falls 1 mV from its
*         level 0.8 ns after TS crossed half the supply, as S5 starts to join it to GP at VCM); h is
*         read 0.6 ns before that end, which must lie at least 0.8 ns after TS's crossing, and that
*         level must not lie 5 mV under the tracked one 1 ns before the crossing (joined early: the
*         join pulls xa8's TOPP about 30 mV down, its switches' own charge moves it up) (scratch
*         runs on the schematic: the PMOS halves' gate line is at 90 % 0.81 ns after TS at ss and
*         0.39 ns at ff; S5's gate line at 10 % 3.24 and 1.92 ns)
*   hj    the same at 425 ns, 50 ns after TS falls (S5/S6 joined, ramps still): the joined difference
*   h1    the same at 465 ns after a +10 mV step of the ramp differential D = RAMP_P - RAMP_N at 426 ns;
*         a = (hj - h1)/10 mV is the compare phase's small-signal attenuation at that joined level
* Figures (1 LSB = 976.6 uV of input difference; a deviation is referred to the input by dividing
* it by its own chord gain, so that it reads as codes):
*   gain            chord of h between -0.45 and +0.45 V, per volt (the sampling gain, xa columns)
*   bow_lsb         largest |h - chord| over the nine inputs, in LSB (input-referred)
*   zero_gain_pct   the small-signal gain at 0 V (h at +-0.1125 V) against the chord, in %
*   gain_track, bow_track_lsb, zero_gain_track_pct   the same on the long-tracking columns (xb)
*   memory_pct      100 * (gain / gain_track - 1): the tracking memory's share of the gain
*   xgain, xbow_lsb the chord of x per input volt and x's largest deviation from it (xa columns): the
*                   whole column's transfer
*   xzero_gain_pct  the small-signal gain of x at 0 V (x at +-0.1125 V) against its chord, in %
*   cbow_lsb        the largest deviation of x from its chord against h: the compare phase's own bow
*   a_zero          a at vk = 0; a_spread_pct = 100 * (max - min) / a_zero over the nine levels
*   t_read_ns       the plateau reading's time after TS's crossing
* A missing reading, a column that does not reach TOPP = TOPN within 1 uV, prints ERROR and ends
* ngspice with status 1 before any figure. gmin is ngspice's default: its pull on the held plates is
* about 3.5 uV/us, under 1 uV over the 170 ns of hold read here. Wall time on a shared machine: about
* 40 s a run on the schematic, 3 to 6 minutes on the drawn column extracted.  A figure carries about
* 0.03 to 0.05 LSB of the solver's tolerance (reltol 1e-4 of some 0.45 V).

.include spice/column.sp

.param vsup = {vdd}
vdd vdd 0 {vsup}
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 50
cvcm vcm 0 10p
vclk clk 0 {vsup}
vrst rsts 0 pwl(0 {vsup} 20n {vsup} 21n 0)
rrst rsts rst 1k
* the ramps' small step (10 mV of D at 426 ns) and the integrator's enable (466 ns)
vsm sm 0 pwl(0 0 426n 0 427n 10m)
ven en 0 pwl(0 0 466n 0 467n 1)
* TS, product timing and long tracking
vtsa tsas 0 pwl(0 {vsup} 50n {vsup} 51n 0 250n 0 251n {vsup} 375n {vsup} 376n 0)
rtsa tsas tsa 1k
vtsb tsbs 0 pwl(0 {vsup} 375n {vsup} 376n 0)
rtsb tsbs tsb 1k

* one column at input vk (volts); trk = 1: the input at its value from the start
.subckt point VDD VCM TS CLK RST SM EN params: vk=0 trk=0
vip vips 0 pwl(0 {0.8 + trk*vk/2} 100n {0.8 + trk*vk/2} 101n {0.8 + vk/2})
vin vins 0 pwl(0 {0.8 - trk*vk/2} 100n {0.8 - trk*vk/2} 101n {0.8 - vk/2})
rip vips vip 5k
cip vip 0 0.5p
rin vins vin 5k
cin vin 0 0.5p
ib VDD ib 10u
* the ramps: code 512 plus the small step and the integrator's output x, split equally
brp rps 0 v = 0.35379 + (v(SM) + v(x))/2
brn rns 0 v = 0.35379 - (v(SM) + v(x))/2
rrp rps ramp_p 125
rrn rns ramp_n 125
bx 0 x i = 0.4m*v(EN)*(v(xcol.topp) - v(xcol.topn))
cx x 0 1p
rx x 0 1T
xcol VDD 0 ib VCM vip vin ramp_p ramp_n TS CLK RST comp column
ccomp comp 0 5f
.ends point

xa0 vdd vcm tsa clk rst sm en point vk=-0.45 trk=0
xa1 vdd vcm tsa clk rst sm en point vk=-0.3375 trk=0
xa2 vdd vcm tsa clk rst sm en point vk=-0.225 trk=0
xa3 vdd vcm tsa clk rst sm en point vk=-0.1125 trk=0
xa4 vdd vcm tsa clk rst sm en point vk=0 trk=0
xa5 vdd vcm tsa clk rst sm en point vk=0.1125 trk=0
xa6 vdd vcm tsa clk rst sm en point vk=0.225 trk=0
xa7 vdd vcm tsa clk rst sm en point vk=0.3375 trk=0
xa8 vdd vcm tsa clk rst sm en point vk=0.45 trk=0
xb0 vdd vcm tsb clk rst sm en point vk=-0.45 trk=1
xb1 vdd vcm tsb clk rst sm en point vk=-0.3375 trk=1
xb2 vdd vcm tsb clk rst sm en point vk=-0.225 trk=1
xb3 vdd vcm tsb clk rst sm en point vk=-0.1125 trk=1
xb4 vdd vcm tsb clk rst sm en point vk=0 trk=1
xb5 vdd vcm tsb clk rst sm en point vk=0.1125 trk=1
xb6 vdd vcm tsb clk rst sm en point vk=0.225 trk=1
xb7 vdd vcm tsb clk rst sm en point vk=0.3375 trk=1
xb8 vdd vcm tsb clk rst sm en point vk=0.45 trk=1

.control
set num_threads=1
set bad = 0
save vdd tsa tsb
save xa0.xcol.topp xa0.xcol.topn xa0.ramp_p xa0.ramp_n xa1.xcol.topp xa1.xcol.topn xa1.ramp_p xa1.ramp_n
save xa2.xcol.topp xa2.xcol.topn xa2.ramp_p xa2.ramp_n xa3.xcol.topp xa3.xcol.topn xa3.ramp_p xa3.ramp_n
save xa4.xcol.topp xa4.xcol.topn xa4.ramp_p xa4.ramp_n xa5.xcol.topp xa5.xcol.topn xa5.ramp_p xa5.ramp_n
save xa6.xcol.topp xa6.xcol.topn xa6.ramp_p xa6.ramp_n xa7.xcol.topp xa7.xcol.topn xa7.ramp_p xa7.ramp_n
save xa8.xcol.topp xa8.xcol.topn xa8.ramp_p xa8.ramp_n
save xb0.xcol.topp xb0.xcol.topn xb1.xcol.topp xb1.xcol.topn xb2.xcol.topp xb2.xcol.topn
save xb3.xcol.topp xb3.xcol.topn xb4.xcol.topp xb4.xcol.topn xb5.xcol.topp xb5.xcol.topn
save xb6.xcol.topp xb6.xcol.topn xb7.xcol.topp xb7.xcol.topn xb8.xcol.topp xb8.xcol.topn
tran 0.2n 550n 0 0.5n
* sentinels: a reading that fails leaves 1e30 in its place
let vk = (vector(9) - 4)*0.1125
let hv = vector(9)*0 + 1e30
let hjv = vector(9)*0 + 1e30
let h1v = vector(9)*0 + 1e30
let xv = vector(9)*0 + 1e30
let rv = vector(9)*0 + 1e30
let hr = vector(9)*0 + 1e30
* the plateau: TS's half-supply crossing (tsa's second fall, tsb's first), then the end of the plateau
let vhalf = v(vdd)[0]/2
set vhv = "$&vhalf"
meas tran tsx when v(tsa)=$vhv fall=2
meas tran tsy when v(tsb)=$vhv fall=1
let t08 = tsx + 0.8n
set t08v = "$&t08"
meas tran p08 find v(xa8.xcol.topp) at=$t08v
let tm1 = tsx - 1n
set tm1v = "$&tm1"
meas tran ptk find v(xa8.xcol.topp) at=$tm1v
let pj = p08 - 1m
set pjv = "$&pj"
meas tran tend when v(xa8.xcol.topp)=$pjv fall=1 td=$t08v
let trd = tend - 0.6n
let trdn = (trd - tsx)*1e9
let tsok = (trd gt t08) and (abs(tsy - tsx) lt 0.1n) and (p08 - ptk gt -5m)
if tsok
  set trdv = "$&trd"
else
  echo "ERROR: no plateau to read (TS crossings $&tsx, $&tsy s; plateau end $&tend s; xa8 TOPP $&ptk V tracked, $&p08 V 0.8 ns after TS)"
  quit 1
end
foreach k 0 1 2 3 4 5 6 7 8
  * each name once (a failed reading must not leave an earlier value behind)
  let pa$k = v(xa{$k}.xcol.topp) - v(xa{$k}.xcol.topn)
  let da$k = v(xa{$k}.ramp_p) - v(xa{$k}.ramp_n)
  let pb$k = v(xb{$k}.xcol.topp) - v(xb{$k}.xcol.topn)
  meas tran ha$k find pa$k at=$trdv
  meas tran hj$k find pa$k at=425n
  meas tran hs$k find pa$k at=465n
  meas tran hx$k find da$k at=545n
  meas tran he$k find pa$k at=545n
  meas tran hb$k find pb$k at=$trdv
  let hv[$k] = ha$k
  let hjv[$k] = hj$k
  let h1v[$k] = hs$k
  let xv[$k] = hx$k
  let rv[$k] = he$k
  let hr[$k] = hb$k
end
let worst = vecmax(abs(hv)) + vecmax(abs(hjv)) + vecmax(abs(h1v)) + vecmax(abs(xv)) + vecmax(abs(hr))
if worst gt 1e20
  echo "ERROR: a reading failed (a top plate or ramp node missing, or a measurement out of the run)"
  quit 1
end
if vecmax(abs(rv)) gt 1e-6
  echo "ERROR: a column did not reach TOPP = TOPN by 545 ns (residual $&rv)"
  quit 1
end
let lsb = 976.6u
* the held difference, product timing
let g = (hv[8] - hv[0])/0.9
let dev = hv - (hv[0] + g*(vk + 0.45))
let bow = vecmax(abs(dev))/g/lsb
let zg = 100*((hv[5] - hv[3])/0.225/g - 1)
* the same, long tracking
let gtk = (hr[8] - hr[0])/0.9
let devt = hr - (hr[0] + gtk*(vk + 0.45))
let bowt = vecmax(abs(devt))/gtk/lsb
let zgt = 100*((hr[5] - hr[3])/0.225/gtk - 1)
let mem = 100*(g/gtk - 1)
* the crossing: the whole column's transfer, and the compare phase's part against the held difference
let xg = (xv[8] - xv[0])/0.9
let xdev = xv - (xv[0] + xg*(vk + 0.45))
let xbow = vecmax(abs(xdev))/xg/lsb
let cg = (xv[8] - xv[0])/(hv[8] - hv[0])
let cdev = xv - (xv[0] + cg*(hv - hv[0]))
let cbow = vecmax(abs(cdev))/xg/lsb
let xzg = 100*((xv[5] - xv[3])/0.225/xg - 1)
let av = (hjv - h1v)/10m
let az = av[4]
let asp = 100*(vecmax(av) - vecmin(av))/az
foreach k 0 1 2 3 4 5 6 7 8
  let t1 = vk[$k]
  let t2 = dev[$k]/g/lsb
  let t3 = devt[$k]/gtk/lsb
  let t4 = av[$k]
  let t5 = xdev[$k]/xg/lsb
  let t6 = hv[$k]
  let t7 = hr[$k]
  let t8 = xv[$k]
  echo "input $&t1 V: held $&t6 V (off chord $&t2 LSB; long tracking $&t7 V, $&t3 LSB), a $&t4, crossing D $&t8 V (off chord $&t5 LSB)"
end
echo "gain = $&g"
echo "bow_lsb = $&bow"
echo "zero_gain_pct = $&zg"
echo "gain_track = $&gtk"
echo "bow_track_lsb = $&bowt"
echo "zero_gain_track_pct = $&zgt"
echo "memory_pct = $&mem"
echo "xgain = $&xg"
echo "xbow_lsb = $&xbow"
echo "xzero_gain_pct = $&xzg"
echo "cbow_lsb = $&cbow"
echo "a_zero = $&az"
echo "a_spread_pct = $&asp"
echo "t_read_ns = $&trdn"
.endc
.end
