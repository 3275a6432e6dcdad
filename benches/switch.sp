* switch: the sampler's input switch S1 and the top-plate capacitance (R7, R9), at one corner.
* Figures:
*   ron_max_kohm  largest on-resistance of S1 (VIP to TOPP, lvt transmission gate) over VIP = 0.55 V
*                 to 1.3 V, TS high (sampling), from a DC sweep with 1 uA forced through S1
*                 (the row of R7 is at ss, 1.62 V, 0 C).
*   cp_ff         top-plate capacitance Cp that samples the input (junctions, switch channel charge,
*                 wiring, S5/S6 and the preamp gates behind them, which S3/S4 hold at VCM while sampling),
*                 from the attenuation a = Cs/(Cs + Cp) as the converter sees it: two transients sample
*                 VIP = 0.75 V and 0.85 V (TS falls at 100 ns), then RAMP_N steps by 10 mV at 200 ns.
*                 1/a = (change of the held TOPP per volt of VIP) / (change of TOPP per volt of
*                 RAMP_N); Cp = Cs*(1/a - 1), with Cs an AC measurement of a lone cap_mim_m3_1 of
*                 the same w, l.  Switch charge injection that depends on VIP is included.
*   droop_lsb     hold droop over a whole conversion: VIP = 1.3 V, VIN = 0.3 V sampled (the widest
*                 top-plate spread), TS low; the change of TOPP - TOPN from 200 ns after TS falls
*                 (after the switches' own charge has settled) to 51.3 us later, the length of the
*                 ramp phase (1026 clocks at 20 MHz), in LSB (976.6 uV at the comparator), signed;
*                 droop_abs_lsb is its magnitude (row hold_droop); droop_p_lsb and droop_n_lsb are
*                 each plate's own change. The ramps stand still here (code 512): the top plates'
*                 leakage is read at their sampled levels.
* The sampler is the drawn column's, as signoff supplies it (extracted wiring), with the preamp on
* its gate nodes and the latch in reset (CLK high); VCM 0.8 V through 50 ohm; RAMP_P/RAMP_N at the
* code-512 level through 125 ohm. The bench reaches the top plates by hierarchical name
* (xcol.topp), which ngspice's flattening of the subcircuit joins to the column's own nets.
.include spice/column.sp

.param vipdc = 0.8
.param vindc = 0.8
.param tsend = {vdd}
.param rstep = 0
vdd vdd 0 {vdd}
vcms vcms 0 0.8
rcm vcms vcm 50
vrp rps 0 0.35379
rrp rps ramp_p 125
vrn rns 0 pwl(0 0.35379 200n 0.35379 201n {0.35379+rstep})
rrn rns ramp_n 125
vip vip 0 dc {vipdc} ac 1
vin vin 0 dc {vindc}
* TS: high for the sweep and the AC point (tsend = vdd); it falls at 100 ns (1 ns edge, 1 kohm) in the
* transients (tsend = 0)
vts tss 0 pwl(0 {vdd} 100n {vdd} 101n {tsend})
rts tss ts 1k
* 1 uA forced from TOPP back into VIP's source through S1 (Ron = V(TOPP) - V(VIP) over 1 uA)
itest vip xcol.topp dc 0
ib vdd ib dc 10u
vclk clk 0 {vdd}
vrst rst 0 0
xcol vdd 0 ib vcm vip vin ramp_p ramp_n ts clk rst comp column
ccomp comp 0 5f
* a lone Cs for reference
vcs csref 0 dc 0 ac 1
xcref csref 0 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=138.61

.control
set num_threads=1
* ---- Ron of S1 over 0.55 to 1.3 V ----
alter itest dc = 1u
dc vip 0.55 1.3 0.01
let ron = (v(xcol.topp) - v(vip))/1u
meas dc ronmax max ron
let ronk = ronmax/1000
echo "ron_max_kohm = $&ronk"
* ---- Cs: a lone cap_mim_m3_1 of the same size, AC ----
alter itest dc = 0
ac lin 1 1meg 1meg
let cs = imag(-i(vcs))/(2*pi*1meg)
let csf = cs*1e15
echo "cs_ff = $&csf"
set csv = "$&cs"
* ---- Cp from the attenuation: sample 0.75 V, then a 10 mV step on RAMP_N ----
alterparam tsend = 0
alterparam vipdc = 0.75
alterparam rstep = 10m
reset
tran 0.1n 300n 0 0.2n
meas tran ta1 find v(xcol.topp) at=190n
meas tran ta2 find v(xcol.topp) at=290n
meas tran ra1 find v(ramp_n) at=190n
meas tran ra2 find v(ramp_n) at=290n
let gr = (ta2 - ta1)/(ra2 - ra1)
set grv = "$&gr"
set ta1v = "$&ta1"
* ---- the same sampling 0.85 V ----
alterparam vipdc = 0.85
reset
tran 0.1n 300n 0 0.2n
meas tran tb1 find v(xcol.topp) at=190n
let gi = (tb1 - $ta1v)/0.1
let ainv = gi/$grv
let cpf = $csv*(ainv - 1)*1e15
echo "held top plate per volt of ramp: $grv, per volt of input: $&gi (a = Cs/(Cs+Cp) is their ratio)"
echo "cp_ff = $&cpf"
* ---- hold droop estimate ----
alterparam vipdc = 1.3
alterparam vindc = 0.3
alterparam rstep = 0
reset
* ngspice puts gmin (1e-12 S by default) across every junction: about 1 pA a junction on the held
* top plates, pulling both towards the rails: a false droop of about 0.4 LSB over 51.3 us at ss
* (design note).  A smaller gmin leaves the devices' own leakage.
option gmin=1e-17
tran 10n 51.7u
meas tran dp1 find v(xcol.topp) at=0.3u
meas tran dp2 find v(xcol.topp) at=51.6u
meas tran dn1 find v(xcol.topn) at=0.3u
meas tran dn2 find v(xcol.topn) at=51.6u
let sc = 1/976.6u
let drp = (dp2 - dp1)*sc
let drn = (dn2 - dn1)*sc
let droop = (dp2 - dp1 - dn2 + dn1)*sc
let droopa = abs(droop)
echo "droop_p_lsb = $&drp"
echo "droop_n_lsb = $&drn"
echo "droop_lsb = $&droop"
echo "droop_abs_lsb = $&droopa"
.endc
.end
