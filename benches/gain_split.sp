* split of the generator's full-scale gain by source, one mismatch sample (scratch)
vdd vdd 0 {vdd}
ib vdd ib 10u
vref vref 0 0.5
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vtr4 trim4 0 0
vtr5 trim5 0 {vdd}
xs vdd 0 ib vref trim0 trim1 trim2 trim3 trim4 trim5 iramps vtoi_servo
vmi iramp iramps 0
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
let irp0 = @r.xa.xrlp3.rbody[i]
let irn0 = @r.xa.xrln3.rbody[i]
let h_xmpb = 1000*(abs(@m.xs.xloop.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmpb = $&h_xmpb"
let h_xmpfs1 = 1000*(abs(@m.xs.xloop.xmpfs1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmpfs1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmpfs1 = $&h_xmpfs1"
let h_xmpf1 = 1000*(abs(@m.xs.xloop.xmpf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmpf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmpf1 = $&h_xmpf1"
let h_xmnt = 1000*(abs(@m.xs.xloop.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xloop.xmnt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "h_xmnt = $&h_xmnt"
let h_xmn1 = 1000*(abs(@m.xs.xloop.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "h_xmn1 = $&h_xmn1"
let h_xmn2 = 1000*(abs(@m.xs.xloop.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "h_xmn2 = $&h_xmn2"
let h_xmp3 = 1000*(abs(@m.xs.xloop.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmp3 = $&h_xmp3"
let h_xmp4 = 1000*(abs(@m.xs.xloop.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmp4 = $&h_xmp4"
let h_xmp0 = 1000*(abs(@m.xs.xloop.xmp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmp0 = $&h_xmp0"
let h_xmp1c = 1000*(abs(@m.xs.xloop.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xloop.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "h_xmp1c = $&h_xmp1c"
alter vt dc = 1.8
op
let rp1 = v(rp)
let rn1 = v(rn)
let irp1 = @r.xa.xrlp3.rbody[i]
let irn1 = @r.xa.xrln3.rbody[i]
let swing = (rp1 - rn1) - (op1.rp0 - op1.rn0)
let gain_pct = 100 * (swing / (2 * 1023 * 0.5 * 3 / (86 * 34)) - 1)
let opamp_pct = 100 * (op1.vs / 0.5 - 1)
let rs = op1.vs / abs(op1.i0)
let mp_pct = 100 * (abs(op1.i1 / op1.i0) - 1)
let mir_pct = 100 * (abs(op1.ir / op1.i1) - 1)
let dip = abs(irp1 - op1.irp0)
let din = abs(irn1 - op1.irn0)
let arr_pct = 100 * ((dip + din) / 2 / (abs(op1.ir) * 1023 / 34) - 1)
let rlp = (rp1 - op1.rp0) / dip
let rln = (op1.rn0 - rn1) / din
let rl_pct = 100 * ((rlp + rln) / 2 / (rs * 3 / 86) - 1)
let bal_pct = 100 * (dip / din - 1)
echo "gain_pct = $&gain_pct"
echo "opamp_pct = $&opamp_pct"
echo "mp_pct = $&mp_pct"
echo "mir_pct = $&mir_pct"
echo "arr_pct = $&arr_pct"
echo "rl_pct = $&rl_pct"
echo "bal_pct = $&bal_pct"
.endc
.end
