drift_lines: the column's gain over supply with the other 63 columns on the buffered ramp lines (review R16)
* One column (spice/column.sp) and the lumped 63 (spice/column_load.sp) sample the same input (a
* uniform scene) from their accumulator models; both ramp lines are driven by the two ramp_buffers
* from ramp sources behind R_L (2.5 kohm, 1 pF: the array's output, as in benches/buffer.sp), through
* the 31-ohm line. The sources step as drift_column's: code 512 while sampling, the jump to code 0
* 100 ns after TS falls, then a straight ramp to code 1023 (here over 2.56 us: the read is the
* crossing's ramp level, which the rate leaves alone).
* The supply feeds the column, the lumped columns and the buffers; the sources do not move with it,
* so the generator's own share (drift_ramp) is left out and what is read is the sampling's.
* Each run samples -0.4 V or +0.4 V, at 1.62 V or 1.98 V; the crossing is where TOPN = TOPP, and
*   rpi = (D*(+0.4) - D*(-0.4)) / 0.8     the ramp volts per input volt at the crossing (1/a_eff)
* Figures:
*   rpi_lo, rpi_hi      at 1.62 V and 1.98 V
*   line_drift_pct      100 * (rpi_hi / rpi_lo - 1): the sampling's share of the converter's gain
*                       change from 1.62 to 1.98 V, the 63 columns' charge injection kicking the shared
*                       lines while the measured column's switches close included (drift_column holds
*                       the column alone on stiff ramps, drift_ramp the generator)
*   kick_lo_mv, kick_hi_mv   the ramp lines' difference 1 ns after TS falls, per volt of input, in
*                       mV/V at the columns (the kick that the switches' charge gives the lines)
* Printed for the design; no row reads it (benches/crossings.toml, make drift). CPU: about 35 s at
* one corner (one thread).

.include spice/column.sp
.include spice/column_load.sp
.include spice/ramp_buffer.sp

.param vsup = {vdd}
.param vd2 = 0.2
.param lsb = 495.7u
.param p512 = {0.1001 + 512*lsb}
.param p0 = 0.1001
.param p1023 = {0.1001 + 1023*lsb}
vdd vdd 0 {vsup}
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 50
cvcm vcm 0 10p
* TS: sample from 0 to 300 ns (1 ns edges, through 1 kohm); RST clears the hold buffer at the start;
* the clock runs from the ramp's start (20 MHz, 1 ns edges)
vts tss 0 pwl(0 {vsup} 300n {vsup} 301n 0)
rts tss ts 1k
vrst rsts 0 pwl(0 {vsup} 20n {vsup} 21n 0)
rrst rsts rst 1k
vclk clk 0 pulse(0 {vsup} 500n 1n 1n 24n 50n)
* the array's outputs: ramp sources behind R_L = 2.5 kohm with 1 pF on the node
vrp rps 0 pwl(0 {p512} 400n {p512} 401n {p0} 500n {p0} 3.06u {p1023} 3.2u {p1023})
vrn rns 0 pwl(0 {p512} 400n {p512} 401n {p1023} 500n {p1023} 3.06u {p0} 3.2u {p0})
rsp rps rp 2.5k
csp rp 0 1p
rsn rns rn 2.5k
csn rn 0 1p
ibp vdd ibp 10u
ibn vdd ibn 10u
xbp vdd 0 ibp rp genp ramp_buffer
xbn vdd 0 ibn rn genn ramp_buffer
* the ramp lines: 31 ohm and 0.3 pF as a pi, and the lines' capacitors (as in spice/channel.sp)
rlp genp ramp_p 31
rln genn ramp_n 31
clp1 genp 0 0.15p
clp2 ramp_p 0 0.15p
cln1 genn 0 0.15p
cln2 ramp_n 0 0.15p
* the lines' own capacitors at the columns (as in spice/channel.sp)
xcdp ramp_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16
xcdn ramp_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16
* the measured column's accumulator (5 kohm, 0.5 pF a side) and the 63 others' (63 in parallel)
vip vips 0 {0.8 + vd2}
vin vins 0 {0.8 - vd2}
rip vips vip 5k
cip vip 0 0.5p
rin vins vin 5k
cin vin 0 0.5p
rip63 vips vip63 79.37
cip63 vip63 0 31.5p
rin63 vins vin63 79.37
cin63 vin63 0 31.5p
ib vdd ib 10u
xcol vdd 0 ib vcm vip vin ramp_p ramp_n ts clk rst comp column
ccomp comp 0 5f
xload vdd 0 vip63 vin63 ramp_p ramp_n ts column_load

.control
set num_threads=1
set bad = 0
save v(ramp_p) v(ramp_n) v(xcol.topn) v(xcol.topp)
foreach vs 1.62 1.98
  foreach v2 -0.2 0.2
    alterparam vsup = $vs
    alterparam vd2 = $v2
    reset
    tran 2n 3.2u 0 5n
    let dd = v(ramp_p) - v(ramp_n)
    let e = v(xcol.topn) - v(xcol.topp)
    meas tran tc when e=0 rise=1 from=500n
    if tc < 500n
      echo "ERROR: no crossing at $vs V, input 2 x $v2 V"
      set bad = 1
    end
    meas tran dc find dd at=tc
    meas tran dk find dd at=302n
    if $v2 = -0.2
      set dm = "$&dc"
      set km = "$&dk"
    else
      set dp = "$&dc"
      set kp = "$&dk"
    end
    destroy all
  end
  let rpi = ($dp - $dm)/0.8
  let kick = 1000*($kp - $km)/0.8
  if $vs = 1.62
    set rlo = "$&rpi"
    set klo = "$&kick"
  else
    set rhi = "$&rpi"
    set khi = "$&kick"
  end
end
if $bad = 1
  quit 1
end
let drift = 100*($rhi/$rlo - 1)
echo "rpi_lo = $rlo"
echo "rpi_hi = $rhi"
echo "kick_lo_mv = $klo"
echo "kick_hi_mv = $khi"
echo "line_drift_pct = $&drift"
.endc
.end
