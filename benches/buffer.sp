buffer: ramp_buffer at unity gain under the full column load of one ramp line
* Figures (each measured here; a failed meas or check prints no figure and quits with an error):
*   pm_deg           worst phase margin over both loads and IN = 0.1, 0.35, 0.65 V; also
*                    pm_sampling_deg and pm_ramping_deg (each load's worst)
*   ugb_mhz          lowest unity-gain frequency (also ugb_sampling_mhz, ugb_ramping_mhz)
*   gain_db          lowest low-frequency loop gain (1 kHz) over the same six cases
*   settle_ns        one-LSB step (495.7 uV) at the source, floating top plates, up and down at
*                    IN = 0.1 V and 0.6 V: from the start of the step until the far end of the line
*                    stays within 0.25 LSB (123.9 uV) of its final value; worst of the four (each
*                    also printed)
*   jump_settle_ns   the 0.26 V jump at clock 2 (0.36 -> 0.10 V and 0.35 -> 0.61 V), to 0.25 LSB
*   kick_settle_ns   sampling kick: the top plates' source steps by +-0.2 V behind 125 ohm, to
*                    0.1 LSB (49.6 uV) at the far end; kick_settle_out_ns the same at the buffer's
*                    pin; kick_settle_ideal_source_ns the same load driven by an ideal source (the
*                    floor that the load network sets)
*   headroom_mv      smallest Vds - Vdsat of all the buffer's MOSFETs at IN = 0.1 V and 0.65 V
*   step_error_at_strobe_lsb  what is left of the one-LSB steps 25 ns after the step (the
*                    latch's strobe), in LSB, worst of the four
*   iq_ua            quiescent current, VDD pin plus the 10 uA at IB, worst of IN = 0.1 and 0.6 V
*   slew_vus         20 % to 80 % of the 0.26 V downward jump at the buffer's pin
*
* Loop gain: the buffer's inverting input is tied to OUT inside the cell (the ports are fixed), so
* no bench element can break the loop. The loop gain is taken from the closed-loop response at the
* pins, T = H/(1 - H), H = v(OUT)/v(IN): the return ratio of a unity-feedback follower when the
* amplifier responds to the input difference only. Checked against a large-L/C break (1 GH, 1 F)
* on a copy of the cell with the inverting gate on its own pin (scratch runs, tt/ss/ff, IN = 0.1,
* 0.35, 0.65 V; docs/notes/buffer.md): UGB the same within 0.5 %; this bench's phase margin reads
* 0.5 to 1.6 deg above the L/C break's. gain_db is the follower's effective loop gain: 1/(1 + T) is
* its gain error, input common-mode error included.
*
* Source: the array's output node, R_L = 2.5 kohm in series with the DC/step source, 1 pF on the
* RP node (estimate); steps have 1 ns edges. Load per line: ramp line 31 ohm, 0.3 pF as a pi
* (1 mm of metal 2, 4 um wide: 250 squares at 0.125 ohm; estimate)
* (estimate); MIM bottom-plate parasitic 64 x 20 fF (estimate); the 64 columns' Cs as one
* cap_mim_m3_1 of 64 pF (bottom plate on the line); the line's own capacitor, 32 pF of MIM at the
* columns (spice/channel.sp). Top plates: while sampling, held through 125 ohm (64 x (5 k source +
* 3 k switch)) to an AC ground; while ramping, floating with Cp + preamp gates 64 x 55 fF to ground.
* LSB here = 495.7 uV, one code on the ramp line with R_S at 89 units; with 87 units and R_M in
* each load (the generator's ratio since the line capacitors and the step's temperature
* coefficient) a code is 514.9 uV on the lines, so the tolerances below are 3.9 % tighter than 0.25
* and 0.1 of a code, and the step 3.9 % smaller than one.

.include spice/ramp_buffer.sp

.param lsb = 495.7u
.param vcm = 0.8

* one ramp line's column load: LINE at the buffer, FAR at the bottom plates, TOP the top plates
.subckt colload LINE FAR TOP
CL1  LINE 0   0.15p
RL   LINE FAR 31
CL2  FAR  0   0.15p
CBP  FAR  0   1.28p
XCS  TOP  FAR sky130_fd_pr__cap_mim_m3_1 W=178.7 L=178.7 MF=1
* the line's own capacitor at the columns (spice/channel.sp): 16 x 2.0 pF MIM
XCD  FAR  0   sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 m=16
.ends colload

VCM  vcm 0 {vcm}

* ---------------- AC instances (loop gain) ----------------
* sampling load, IN = 0.1 V and 0.65 V
VDA1 vdda1 0 {vdd}
IBA1 vdda1 iba1 10u
VSA1 sa1 0 dc 0.1 ac 1
RSA1 sa1 ina1 2.5k
CSA1 ina1 0 1p
XA1  vdda1 0 iba1 ina1 oa1 ramp_buffer
XLA1 oa1 fa1 ta1 colload
RTA1 ta1 vcm 125
VDA2 vdda2 0 {vdd}
IBA2 vdda2 iba2 10u
VSA2 sa2 0 dc 0.65 ac 1
RSA2 sa2 ina2 2.5k
CSA2 ina2 0 1p
XA2  vdda2 0 iba2 ina2 oa2 ramp_buffer
XLA2 oa2 fa2 ta2 colload
RTA2 ta2 vcm 125
* ramping load (floating tops; 1 Tohm only gives the op a DC path), IN = 0.1 V and 0.65 V
VDA3 vdda3 0 {vdd}
IBA3 vdda3 iba3 10u
VSA3 sa3 0 dc 0.1 ac 1
RSA3 sa3 ina3 2.5k
CSA3 ina3 0 1p
XA3  vdda3 0 iba3 ina3 oa3 ramp_buffer
XLA3 oa3 fa3 ta3 colload
CTA3 ta3 0 3.52p
RTA3 ta3 vcm 1T
VDA4 vdda4 0 {vdd}
IBA4 vdda4 iba4 10u
VSA4 sa4 0 dc 0.65 ac 1
RSA4 sa4 ina4 2.5k
CSA4 ina4 0 1p
XA4  vdda4 0 iba4 ina4 oa4 ramp_buffer
XLA4 oa4 fa4 ta4 colload
CTA4 ta4 0 3.52p
RTA4 ta4 vcm 1T

* mid-range, IN = 0.35 V, both loads (gain and margin over the whole range)
VDA5 vdda5 0 {vdd}
IBA5 vdda5 iba5 10u
VSA5 sa5 0 dc 0.35 ac 1
RSA5 sa5 ina5 2.5k
CSA5 ina5 0 1p
XA5  vdda5 0 iba5 ina5 oa5 ramp_buffer
XLA5 oa5 fa5 ta5 colload
RTA5 ta5 vcm 125
VDA6 vdda6 0 {vdd}
IBA6 vdda6 iba6 10u
VSA6 sa6 0 dc 0.35 ac 1
RSA6 sa6 ina6 2.5k
CSA6 ina6 0 1p
XA6  vdda6 0 iba6 ina6 oa6 ramp_buffer
XLA6 oa6 fa6 ta6 colload
CTA6 ta6 0 3.52p
RTA6 ta6 vcm 1T

* ---------------- transient instances ----------------
* every step starts at 20 ns with a 1 ns edge (the array's switches), through R_L
* one-LSB steps, ramping load: up and down at 0.1 V and at 0.6 V
VDS1 vdds1 0 {vdd}
IBS1 vdds1 ibs1 10u
VSS1 ss1 0 pwl(0 0.1 20n 0.1 21n {0.1+lsb})
RSS1 ss1 ins1 2.5k
CSS1 ins1 0 1p
XS1  vdds1 0 ibs1 ins1 os1 ramp_buffer
XLS1 os1 fs1 ts1 colload
CTS1 ts1 0 3.52p
RTS1 ts1 vcm 1T
VDS2 vdds2 0 {vdd}
IBS2 vdds2 ibs2 10u
VSS2 ss2 0 pwl(0 {0.1+lsb} 20n {0.1+lsb} 21n 0.1)
RSS2 ss2 ins2 2.5k
CSS2 ins2 0 1p
XS2  vdds2 0 ibs2 ins2 os2 ramp_buffer
XLS2 os2 fs2 ts2 colload
CTS2 ts2 0 3.52p
RTS2 ts2 vcm 1T
VDS3 vdds3 0 {vdd}
IBS3 vdds3 ibs3 10u
VSS3 ss3 0 pwl(0 0.6 20n 0.6 21n {0.6+lsb})
RSS3 ss3 ins3 2.5k
CSS3 ins3 0 1p
XS3  vdds3 0 ibs3 ins3 os3 ramp_buffer
XLS3 os3 fs3 ts3 colload
CTS3 ts3 0 3.52p
RTS3 ts3 vcm 1T
VDS4 vdds4 0 {vdd}
IBS4 vdds4 ibs4 10u
VSS4 ss4 0 pwl(0 0.6 20n 0.6 21n {0.6-lsb})
RSS4 ss4 ins4 2.5k
CSS4 ins4 0 1p
XS4  vdds4 0 ibs4 ins4 os4 ramp_buffer
XLS4 os4 fs4 ts4 colload
CTS4 ts4 0 3.52p
RTS4 ts4 vcm 1T
* the 0.26 V jump at clock 2 (ramping load): 0.36 -> 0.10 V (RAMP_P to code 0) and
* 0.35 -> 0.61 V (RAMP_N to code 0)
VDJ1 vddj1 0 {vdd}
IBJ1 vddj1 ibj1 10u
VSJ1 sj1 0 pwl(0 0.36 20n 0.36 21n 0.10)
RSJ1 sj1 inj1 2.5k
CSJ1 inj1 0 1p
XJ1  vddj1 0 ibj1 inj1 oj1 ramp_buffer
XLJ1 oj1 fj1 tj1 colload
CTJ1 tj1 0 3.52p
RTJ1 tj1 vcm 1T
VDJ2 vddj2 0 {vdd}
IBJ2 vddj2 ibj2 10u
VSJ2 sj2 0 pwl(0 0.35 20n 0.35 21n 0.61)
RSJ2 sj2 inj2 2.5k
CSJ2 inj2 0 1p
XJ2  vddj2 0 ibj2 inj2 oj2 ramp_buffer
XLJ2 oj2 fj2 tj2 colload
CTJ2 tj2 0 3.52p
RTJ2 tj2 vcm 1T
* the sampling kick: the top plates' source steps by +0.2 V and -0.2 V behind 125 ohm, the
* ramp at mid-scale (code 512: 0.354 V)
VDK1 vddk1 0 {vdd}
IBK1 vddk1 ibk1 10u
VSK1 sk1 0 0.354
RSK1 sk1 ink1 2.5k
CSK1 ink1 0 1p
XK1  vddk1 0 ibk1 ink1 ok1 ramp_buffer
XLK1 ok1 fk1 tk1 colload
VTK1 vtk1 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.2})
RTK1 tk1 vtk1 125
VDK2 vddk2 0 {vdd}
IBK2 vddk2 ibk2 10u
VSK2 sk2 0 0.354
RSK2 sk2 ink2 2.5k
CSK2 ink2 0 1p
XK2  vddk2 0 ibk2 ink2 ok2 ramp_buffer
XLK2 ok2 fk2 tk2 colload
VTK2 vtk2 0 pwl(0 {vcm} 20n {vcm} 21n {vcm-0.2})
RTK2 tk2 vtk2 125
* the same +0.2 V kick with the line driven by an ideal source (bench reference only): the floor
* that the load network itself sets on kick_settle_ns
VOK0 ok0 0 0.354
XLK0 ok0 fk0 tk0 colload
VTK0 vtk0 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.2})
RTK0 tk0 vtk0 125

.control
set num_threads=1

* ---------- operating point: headroom of every device at IN = 0.1 V (XA1) and 0.65 V (XA2) ----------
* The lists name every MOSFET of spice/ramp_buffer.sp by its kit model; a name missing from the
* cell is an ngspice error, which voids the run. Keep them in step with the cell.
op
let hmin = 10
set hworst = none
foreach inst xa1 xa2
  foreach dev xmb xmb1 xmnc xmb3 xmb4 xm3 xm4 xm5 xm6
    let hv = -1e30
    let hv = @m.{$inst}.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$inst}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if hv < -1e29
      echo "ERROR: no operating point for {$inst}.{$dev}"
      set bad = 1
    end
    if hv < hmin
      let hmin = hv
      set hworst = "{$inst}.{$dev}"
    end
  end
  foreach dev xnb1 xnb2 xmbf xmno
    let hv = -1e30
    let hv = @m.{$inst}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$inst}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if hv < -1e29
      echo "ERROR: no operating point for {$inst}.{$dev}"
      set bad = 1
    end
    if hv < hmin
      let hmin = hv
      set hworst = "{$inst}.{$dev}"
    end
  end
  foreach dev xmpb xmb2 xmpc xpa2 xpa1 xmb5 xm0 xm1 xm2 xm9 xm10 xma xmpo
    let hv = -1e30
    let hv = @m.{$inst}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$inst}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    if hv < -1e29
      echo "ERROR: no operating point for {$inst}.{$dev}"
      set bad = 1
    end
    if hv < hmin
      let hmin = hv
      set hworst = "{$inst}.{$dev}"
    end
  end
  foreach dev xm7 xm8
    let hv = -1e30
    let hv = @m.{$inst}.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.{$inst}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    if hv < -1e29
      echo "ERROR: no operating point for {$inst}.{$dev}"
      set bad = 1
    end
    if hv < hmin
      let hmin = hv
      set hworst = "{$inst}.{$dev}"
    end
  end
end
let headroom = 1000*hmin
echo "headroom: smallest Vds - Vdsat at $hworst"

* ---------- AC: loop gain T = H/(1 - H) ----------
ac dec 40 1k 1g
foreach n 1 2 3 4 5 6
  let ta$n = (v(oa$n)/v(ina$n))/(1 - v(oa$n)/v(ina$n))
  let ma$n = db(ta$n)
  let pa$n = 180 + 180/pi*cph(ta$n)
end
* sentinels: a failed meas leaves them in place
foreach n 1 2 3 4 5 6
  let ac_ga$n = -1e30
  let ac_ua$n = -1e30
  let ac_pma$n = -1e30
  meas ac ac_ga$n find ma$n at=1k
  meas ac ac_ua$n when ma$n=0 fall=1
  meas ac ac_pma$n find pa$n when ma$n=0 fall=1
  if ac_ga$n < -1e29
    echo "ERROR: measure ac_ga$n failed"
    set bad = 1
  end
  if ac_ua$n < -1e29
    echo "ERROR: measure ac_ua$n failed"
    set bad = 1
  end
  if ac_pma$n < -1e29
    echo "ERROR: measure ac_pma$n failed"
    set bad = 1
  end
end
* the loop gain must stay below 0 dB from 1.2 x its crossing up to 1 GHz (a single crossing)
foreach n 1 2 3 4 5 6
  let ac_fx = 1.2*ac_ua$n
  let ac_mx$n = -1e30
  meas ac ac_mx$n max ma$n from=$&ac_fx to=1e9
  if ac_mx$n > -0.5
    echo "ERROR: loop gain of case $n comes back above 0 dB"
    set bad = 1
  end
  if ac_mx$n < -1e29
    echo "ERROR: measure ac_mx$n failed"
    set bad = 1
  end
end
let pm_samp = min(min(ac_pma1, ac_pma2), ac_pma5)
let pm_ramp = min(min(ac_pma3, ac_pma4), ac_pma6)
let pm = min(pm_samp, pm_ramp)
let ugb = min(min(min(ac_ua1, ac_ua2), min(ac_ua3, ac_ua4)), min(ac_ua5, ac_ua6))/1e6
let ugb_samp = min(min(ac_ua1, ac_ua2), ac_ua5)/1e6
let ugb_ramp = min(min(ac_ua3, ac_ua4), ac_ua6)/1e6
let gain = min(min(min(ac_ga1, ac_ga2), min(ac_ga3, ac_ga4)), min(ac_ga5, ac_ga6))

* ---------- transient ----------
tran 0.05n 420n 0 0.1n
* quiescent: VDD pin plus the 10 uA at IB, before any step, at IN = 0.1 V (XS1) and 0.6 V (XS3)
let tr_iq1 = -1e30
let tr_iq3 = -1e30
meas tran tr_iq1 avg i(vds1) from=5n to=18n
meas tran tr_iq3 avg i(vds3) from=5n to=18n
* final values: averages over the last 100 ns
foreach c s1 s2 s3 s4 j1 j2 k1 k2 k0
  let tr_vf_$c = -1e30
  meas tran tr_vf_$c avg v(f$c) from=320n to=420n
end
* one-LSB steps: 0.25 LSB band
foreach c s1 s2 s3 s4
  let e_$c = abs(v(f$c) - tr_vf_$c)
  let tr_t_$c = -1e30
  let tr_tail_$c = -1e30
  meas tran tr_t_$c when e_$c=0.25*495.7u cross=last
  meas tran tr_tail_$c max e_$c from=320n to=420n
end
* what is left of each one-LSB step when the latch strobes, 25 ns after the step (t = 45 ns)
foreach c s1 s2 s3 s4
  let tr_r_$c = -1e30
  meas tran tr_r_$c find e_$c at=45n
end
* jumps: 0.25 LSB band
foreach c j1 j2
  let e_$c = abs(v(f$c) - tr_vf_$c)
  let tr_t_$c = -1e30
  let tr_tail_$c = -1e30
  meas tran tr_t_$c when e_$c=0.25*495.7u cross=last
  meas tran tr_tail_$c max e_$c from=320n to=420n
end
* kicks at the buffer's own pin (near end of the line), 0.1 LSB band
foreach c k1 k2
  let tr_vo_$c = -1e30
  meas tran tr_vo_$c avg v(o$c) from=320n to=420n
  let eo_$c = abs(v(o$c) - tr_vo_$c)
  let tr_to_$c = -1e30
  meas tran tr_to_$c when eo_$c=0.1*495.7u cross=last
end
* kicks: 0.1 LSB band
foreach c k1 k2 k0
  let e_$c = abs(v(f$c) - tr_vf_$c)
  let tr_t_$c = -1e30
  let tr_tail_$c = -1e30
  meas tran tr_t_$c when e_$c=0.1*495.7u cross=last
  meas tran tr_tail_$c max e_$c from=320n to=420n
end
* slew: 20 % to 80 % of the downward jump at the buffer output
let tr_sl1 = -1e30
let tr_sl2 = -1e30
meas tran tr_sl1 when v(oj1)=0.308 fall=1
meas tran tr_sl2 when v(oj1)=0.152 fall=1
foreach v tr_iq1 tr_iq3 tr_vf_s1 tr_vf_s2 tr_vf_s3 tr_vf_s4 tr_vf_j1 tr_vf_j2 tr_vf_k1 tr_vf_k2 tr_vf_k0 tr_t_s1 tr_t_s2 tr_t_s3 tr_t_s4 tr_t_j1 tr_t_j2 tr_t_k1 tr_t_k2 tr_t_k0 tr_tail_s1 tr_tail_s2 tr_tail_s3 tr_tail_s4 tr_tail_j1 tr_tail_j2 tr_tail_k1 tr_tail_k2 tr_tail_k0 tr_vo_k1 tr_vo_k2 tr_to_k1 tr_to_k2 tr_r_s1 tr_r_s2 tr_r_s3 tr_r_s4 tr_sl1 tr_sl2
  if $v < -1e29
    echo "ERROR: measure $v failed"
    set bad = 1
  end
end
* each case must be well inside its band over the last 100 ns (else the final value is not final)
foreach c s1 s2 s3 s4 j1 j2
  if tr_tail_$c > 0.25*0.25*495.7u
    echo "ERROR: case $c not settled at the end of the run"
    set bad = 1
  end
end
foreach c k1 k2 k0
  if tr_tail_$c > 0.25*0.1*495.7u
    echo "ERROR: case $c not settled at the end of the run"
    set bad = 1
  end
end
* each step must have left its band (a crossing before the step would be no settling at all)
foreach c _s1 _s2 _s3 _s4 _j1 _j2 _k1 _k2 _k0 o_k1 o_k2
  if tr_t$c < 20n
    echo "ERROR: case $c never left its band after the step"
    set bad = 1
  end
end

if $?bad
  echo "ERROR: a measure or check failed; no figures printed"
  quit 1
end

let settle = (max(max(tr_t_s1, tr_t_s2), max(tr_t_s3, tr_t_s4)) - 20n)*1e9
let jump = (max(tr_t_j1, tr_t_j2) - 20n)*1e9
let kick = (max(tr_t_k1, tr_t_k2) - 20n)*1e9
let kick0 = (tr_t_k0 - 20n)*1e9
let resid = max(max(tr_r_s1, tr_r_s2), max(tr_r_s3, tr_r_s4))/495.7u
let kicko = (max(tr_to_k1, tr_to_k2) - 20n)*1e9
let iq = (max(-tr_iq1, -tr_iq3) + 10u)*1e6
let slew = 0.156/(tr_sl2 - tr_sl1)/1e6
let st_up_lo = (tr_t_s1 - 20n)*1e9
let st_dn_lo = (tr_t_s2 - 20n)*1e9
let st_up_hi = (tr_t_s3 - 20n)*1e9
let st_dn_hi = (tr_t_s4 - 20n)*1e9
echo "settle_up_0v1_ns = $&st_up_lo"
echo "settle_down_0v1_ns = $&st_dn_lo"
echo "settle_up_0v6_ns = $&st_up_hi"
echo "settle_down_0v6_ns = $&st_dn_hi"
let pm_samp = ac1.pm_samp
let pm_ramp = ac1.pm_ramp
let pm = ac1.pm
let ugb = ac1.ugb
let ugb_samp = ac1.ugb_samp
let ugb_ramp = ac1.ugb_ramp
let gain = ac1.gain
let headroom = op1.headroom
echo "pm_sampling_deg = $&pm_samp"
echo "pm_ramping_deg = $&pm_ramp"
echo "pm_deg = $&pm"
echo "ugb_mhz = $&ugb"
echo "ugb_sampling_mhz = $&ugb_samp"
echo "ugb_ramping_mhz = $&ugb_ramp"
echo "gain_db = $&gain"
echo "settle_ns = $&settle"
echo "jump_settle_ns = $&jump"
echo "kick_settle_ns = $&kick"
echo "step_error_at_strobe_lsb = $&resid"
echo "kick_settle_ideal_source_ns = $&kick0"
echo "kick_settle_out_ns = $&kicko"
echo "headroom_mv = $&headroom"
echo "iq_ua = $&iq"
echo "slew_vus = $&slew"
.endc
.end
