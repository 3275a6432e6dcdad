* servo bench: the V-to-I servo's loop phase margin, start-up and trim steps.
* Two servos, each with its own IB, on the same supply and VREF:
* - XS, the cell vtoi_servo, loaded by the real ramp_array (inputs at code 512): start-up and trim;
* - XL, its loop cell vtoi_loop (spice/vtoi_servo.sp; vtoi_servo is XL with its feedback line S -> FB
*   and a 10 fF wire estimate), with the line S -> FB through the Tian probe: phase margin and headroom.
*   Its load is the array's reference diode (ramp_ref, the subcircuit that ramp_array uses) with the
*   rest of the array's gate load on its two nodes as kit MOS capacitors of the same devices and
*   counts: 1427 unit gates (1023 cells' units and 2 x 202 pedestal units) on IRAMP, 1427 cascode
*   gates on VC.
* Phase margin: Tian / Middlebrook double injection at the feedback line (VINJ in series, IINJ into S),
* two AC runs; T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(s)/v(fb) with VINJ = 1, Ti = -i_r/i_f with
* IINJ = 1 (i_f through VINJ into FB, i_r from the servo's output into S). Every pole of the loop is
* in the circuit (op-amp, MP0 with R_S and its parasitics, Cc and Rz, the wire).
* Start-up: VDD ramps 0 to vdd in 1 us; the IB current, VREF and the TRIM inputs (code 32) ramp with
* it; the current that the array steers (v(RP) + v(RN)) is followed to 50 us; startup_us = the last
* time it lies outside 0.5 % of its settled value, minus 1 us (the section's own comment below).
* Trim: a DC sweep of the trim code 0..63 (a behavioural decoder in the bench drives TRIM0..5 through
* 1 kohm); trim_step_pct = largest |I(code+1)/I(code) - 1| in %.
.param tr=1u
vdd vdd 0 dc {vdd} pwl(0 0 {tr} {vdd})
* IB: 10 uA that starts with the supply
ib vdd ib dc 10u pwl(0 0 {tr} 10u)
ib2 vdd ib2 dc 10u pwl(0 0 {tr} 10u)
vref0 vref0 0 dc 0.5 pwl(0 0 {tr} 0.5)
rref vref0 vref 1k
* trim code: VTRIM is the code (0..63); bit j through 1 kohm, full swing at the ramping supply
vtrim code 0 32

btr0 trd0 0 v=v(vdd)*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
rtr0 trd0 trim0 1k
btr1 trd1 0 v=v(vdd)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
rtr1 trd1 trim1 1k
btr2 trd2 0 v=v(vdd)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
rtr2 trd2 trim2 1k
btr3 trd3 0 v=v(vdd)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
rtr3 trd3 trim3 1k
btr4 trd4 0 v=v(vdd)*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
rtr4 trd4 trim4 1k
btr5 trd5 0 v=v(vdd)*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
rtr5 trd5 trim5 1k
xl vdd 0 ib2 vref fb s trim0 trim1 trim2 trim3 trim4 trim5 iramp2 vtoi_loop
* the feedback line and the loop probe
cfb s 0 10f
vinj fb s dc 0 ac 0
iinj 0 s dc 0 ac 0
* wire between servo and load (as in ramp_gen)
ciramp iramp 0 60f
ciramp2 iramp2 0 60f
* the load: the array's reference diode and the gates of the rest of the array
xref vdd 0 iramp2 vc2 ramp_ref
xgu vdd iramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=1427 mult=1427 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc vdd vc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=1427 mult=1427 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G and VC wiring across the array (as in spice/ramp_array.sp)
cg iramp2 0 200f
cvc vc2 0 200f
* the servo cell and the array (code 512: T0..T63 high, the rest low, B = 0, through 1 kohm)
xs vdd 0 ib vref trim0 trim1 trim2 trim3 trim4 trim5 iramp vtoi_servo
rhi thi vdd 1k
rlo tlo 0 1k
xa vdd 0 iramp thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi
+ thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi
+ thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi thi tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo rp rn ramp_array
.control
set num_threads=1
* ---- operating point at code 32, full supply: headroom of the servo's saturated devices ----
op
let hmin = 10
let h = abs(@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmpfs1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmpfs1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmpfs2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmpfs2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmpf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmpf1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmpf2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmpf2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xl.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xl.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmnd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xmnd.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmndc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xl.xmndc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xmno.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmnoc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xl.xmnoc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmnt5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xmnt5.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmntc5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xl.xmntc5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xl.xmnb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xmnb1.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
* the reference diode's unit (its cascode is a diode)
let h = abs(@m.xref.xmref_u.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xmref_u.msky130_fd_pr__pfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let hmv = 1000*hmin
echo "headroom_mv = $&hmv"
* ---- loop gain, Tian double injection ----
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 1g
let vs1 = v(s)
let vfb1 = v(fb)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 1g
let if2 = -i(vinj)
let ir2 = if2 - 1
let tv = -ac1.vs1/ac1.vfb1
let ti = -ir2/if2
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let tdc = tmag[0]
echo "servo_dc_loop_gain = $&tdc"
meas ac f_ugb when tmag=1 fall=1
meas ac ph_ugb find tph at=f_ugb
let pm = 180 + ph_ugb
if pm > 180
  let pm = pm - 360
end
let ugbm = f_ugb/1e6
echo "ugb_mhz = $&ugbm"
let pmv = pm
echo "pm_deg = $&pmv"
* ---- start-up from the supply ramp ----
* The ramp current that the array steers, read as v(rp) + v(rn): the two loads are equal, so the sum
* of their voltages is the array's whole current (every unit and both pedestals) times R_L. Its
* settled value is the operating point of the same circuit. From every node at 0 V (uic), with the
* supply, IB, VREF and the trim inputs ramping over the first 1 us, the transient runs to 50 us
* (Gear's rule: the trapezoidal rule rings on IRAMP's pin current at the 10 ns step).
* startup_us = the last time the current lies outside 0.5 % of its value at 50 us, less the 1 us of
* the supply ramp. No figure unless the current has settled by 50 us: its last 5 us move it less
* than 0.05 % (a tenth of the band), and its end is the operating point within 0.1 %.
op
let iarr_op = v(rp) + v(rn)
set iarr_opv = $&iarr_op
save v(rp) v(rn) v(iramp)
option method=gear
tran 10n 50u uic
option method=trap
let ia = v(rp) + v(rn)
let tm = time
let n = length(ia)
let ifin = ia[n-1]
meas tran ia_m5 find ia at=45u
let drift = abs(ifin/ia_m5 - 1)
let dev = abs(ifin/$iarr_opv - 1)
* the last point outside the band, from the end backwards
let k = n - 1
let kout = -1
while k > 0
  let e = abs(ia[k]/ifin - 1)
  if e > 0.005
    let kout = k
    break
  end
  let k = k - 1
end
if drift > 0.0005
  echo "startup: the ramp current still moves at 50 us (by more than 0.05 % over its last 5 us): no figure"
else
  if dev > 0.001
    echo "startup: the ramp current at 50 us is not the operating point (off by more than 0.1 %): no figure"
  else
    if kout < 0
      echo "startup: the ramp current never left the band: no figure"
    else
      let e0 = abs(ia[kout]/ifin - 1) - 0.005
      let e1 = abs(ia[kout+1]/ifin - 1) - 0.005
      let tset = tm[kout] + (tm[kout+1] - tm[kout])*e0/(e0 - e1)
      let su = (tset - 1e-6)*1e6
      echo "startup_us = $&su"
    end
  end
end
meas tran vg10 find v(iramp) at=11u
echo "iramp_node_10us_v = $&vg10"
let vgend = v(iramp)[n-1]
echo "iramp_node_end_v = $&vgend"
* ---- trim: DC sweep of the code ----
* the pin current: the servo's output cascodes' channel currents
save all @m.xs.xloop.xmnoc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs.xloop.xmntc0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs.xloop.xmntc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs.xloop.xmntc2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs.xloop.xmntc3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs.xloop.xmntc4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs.xloop.xmntc5.msky130_fd_pr__nfet_01v8_lvt[id]
dc vtrim 0 63 1
let itr = @m.xs.xloop.xmnoc.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs.xloop.xmntc0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs.xloop.xmntc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs.xloop.xmntc2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs.xloop.xmntc3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs.xloop.xmntc4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs.xloop.xmntc5.msky130_fd_pr__nfet_01v8_lvt[id]
let r = itr[1,63]/itr[0,62] - 1
let st = 100*vecmax(abs(r))
echo "trim_step_pct = $&st"
let i0 = itr[0]*1e6
let i32 = itr[32]*1e6
let i63 = itr[63]*1e6
echo "iramp_code0_ua = $&i0"
echo "iramp_code32_ua = $&i32"
echo "iramp_code63_ua = $&i63"
let rr = itr[63]/itr[32]
let rl = itr[0]/itr[32]
echo "ratio_code63_to_32 = $&rr"
echo "ratio_code0_to_32 = $&rl"
.endc
.end
