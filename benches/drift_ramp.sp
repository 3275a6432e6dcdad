drift_ramp: the ramp generator's full swing over supply, trim held (review R16, the generator's share)
* The whole generator (servo, array, both buffers) at trim code 32, solved at DC at code 0 and at
* code 1023, at 1.62 V and at 1.98 V, at the run's temperature. The differential full swing is
*   swing = (RAMP_P(1023) - RAMP_P(0)) + (RAMP_N(0) - RAMP_N(1023))
* read at the buffers' outputs: the ramp lines that the columns ride. The converter's gain (codes per
* volt of input) goes as 1/swing, so the generator's share of the gain drift is minus the swing's.
* Figures:
*   swing_lo_mv, swing_hi_mv   differential full swing at 1.62 V and 1.98 V
*   iramp_lo_ua, iramp_hi_ua   the servo's output current (the array's reference) at code 0
*   gen_drift_pct              100 * (swing_hi / swing_lo - 1): the step's change from 1.62 to 1.98 V
*   gen_gain_share_pct         the converter's gain change that it gives, 100 * (swing_lo / swing_hi - 1)
* A DC bench: the buffers' load (capacitors) plays no part. The code inputs T0..T126, B0..B2 are
* tied to one logic level (0 or VDD) through 1 kohm; TRIM5 high, TRIM4..0 low (code 32).
* Printed for the design; no row reads it (benches/crossings.toml, make drift). CPU: about 25 s at one
* corner (one thread).

.include spice/ramp_gen.sp

.param vsup = {vdd}
.param vcode = 0
vdd vdd 0 {vsup}
* bench bias currents and reference, as in the channel bench
ibs vdd ib_srv 10u
ibp vdd ib_bufp 10u
ibn vdd ib_bufn 10u
vref0 vref0 0 0.5
rref vref0 vref 1k
* trim code 32
rtr0 tr0 0 1k
rtr1 tr1 0 1k
rtr2 tr2 0 1k
rtr3 tr3 0 1k
rtr4 tr4 0 1k
rtr5 tr5 vdd 1k
* DAC code: every input at one level (code 0: low; code 1023: VDD)
vtc tcs 0 {vcode}
rtc tcs tc 1k
xgen vdd 0 ib_srv ib_bufp ib_bufn vref tr0 tr1 tr2 tr3 tr4 tr5 tc tc tc tc tc tc tc tc tc tc tc tc
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc rp rn ramp_p ramp_n ramp_gen
* the lines' DC load is nothing; a small capacitor keeps each output node defined
clp ramp_p 0 1p
cln ramp_n 0 1p

.control
set num_threads=1
set bad = 0
* ---- 1.62 V ----
alterparam vsup = 1.62
alterparam vcode = 0
reset
op
let p0 = v(ramp_p)
let n0 = v(ramp_n)
let i0 = -i(vtc)
let ir_lo = @m.xgen.xsrv.xloop.xmnoc.msky130_fd_pr__nfet_01v8_lvt[id]
alterparam vcode = 1.62
reset
op
let s_lo = (v(ramp_p) - op1.p0) + (op1.n0 - v(ramp_n))
set s_lov = "$&s_lo"
set ir_lov = "$&op1.ir_lo"
* ---- 1.98 V ----
alterparam vsup = 1.98
alterparam vcode = 0
reset
op
let p0 = v(ramp_p)
let n0 = v(ramp_n)
let ir_hi = @m.xgen.xsrv.xloop.xmnoc.msky130_fd_pr__nfet_01v8_lvt[id]
alterparam vcode = 1.98
reset
op
let s_hi = (v(ramp_p) - op3.p0) + (op3.n0 - v(ramp_n))
set s_hiv = "$&s_hi"
set ir_hiv = "$&op3.ir_hi"
* ---- figures ----
let slo = $s_lov*1000
let shi = $s_hiv*1000
let ilo = $ir_lov*1e6/0.96
let ihi = $ir_hiv*1e6/0.96
let drift = 100*($s_hiv/$s_lov - 1)
let share = 100*($s_lov/$s_hiv - 1)
if (slo < 900) | (slo > 1100) | (shi < 900) | (shi > 1100)
  echo "ERROR: a full swing lies outside 0.9 to 1.1 V: the generator is not working ($&slo, $&shi mV)"
  quit 1
end
echo "swing_lo_mv = $&slo"
echo "swing_hi_mv = $&shi"
echo "iramp_lo_ua = $&ilo"
echo "iramp_hi_ua = $&ihi"
echo "gen_drift_pct = $&drift"
echo "gen_gain_share_pct = $&share"
.endc
.end
