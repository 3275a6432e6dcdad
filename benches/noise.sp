* noise: input-referred noise of the column with the ramp generator's part, an estimate from .noise plus kT/C.
* What the converter compares at code k is the held top-plate difference, Vin + a*(dV(t_k) - dV(t_s)),
* dV = RAMP_P - RAMP_N at the columns and a = Cs/(Cs + Cp): the sampling capacitors' bottom plates sit
* on the ramp lines when S1/S2 open (t_s, TS falling, the DAC at code 512), so the lines' noise at that
* instant is frozen into the charge, and their noise at the decision (t_k, code k's strobe, (k + 1) x
* 50 ns after TS falls: 0.85 us at code 16, 50.4 us at 1007) adds to it. Both parts are counted here.
* Figures (mV rms, referred to the converter's differential input, i.e. to the top-plate difference):
*   preamp_mv  the preamp's output noise from .noise, integrated from 1 kHz to 10 GHz (its whole
*              bandwidth; flicker included from 1 kHz, about 1/51 us), divided by the gain from the
*              input to the preamp output.  The column xcol sits as during a conversion: TS low, so
*              S5/S6 join the gates to the held top plates, whose capacitors go to ideal, noiseless
*              lines; the latch (in reset) loads the outputs.  The input is an AC source in RAMP_P's
*              feed; its gain is turned into input units with x = a_nom*(dRAMP_P - dRAMP_N),
*              a_nom = 0.985 (as in the comparator bench).
*   ktc_mv     kT/C of the two sampling capacitors, differential: sqrt(2*k*T/Cs), T the run's
*              temperature (read from a bench resistor), Cs an AC measurement of a lone
*              cap_mim_m3_1 of the sampler's size at the corner (Cp left out: a slight over-estimate).
*   ktc_track_mv  a check on ktc_mv, counted nowhere: the .noise of xcol's capacitor voltage
*              difference, (TOPP - RAMP_N) - (TOPN - RAMP_P), while it tracks on ideal lines (TS high:
*              S1/S2 on, S3/S4 hold the gates at VCM, S5/S6 off), per volt of differential input,
*              integrated from 1 kHz to 10 GHz: its switches' kT/C on Cs + Cp as the kit's models
*              give it (it reads under ktc_mv: docs/notes/noise_sampled.md).
*   ramps_sampled_mv  the lines' noise frozen into the sample: a second column, xcol2, tracks on the
*              generator's lines at code 512 (the DAC's code while TS is high, rtl/adc_ctrl.sv) under
*              the channel's load; the .noise of its capacitor voltage difference per volt of input,
*              less, in power, that of xcol on ideal lines (the switches' own kT/C, which ktc_mv
*              counts), is the lines' share, in line volts; the charge it freezes is Cs times it,
*              while a volt of input puts Cs + Cp on the top plate, so it refers to the input times
*              a_nom, as the decision part does.  From 1 kHz to 10 GHz.
*   ramps_decision_mv_cK  the lines' noise at the decision on code K (16, 512 and 1007): xcol2 holds
*              (TS low) on the generator's lines set to code K from DC levels (T and B inputs), and
*              its .noise at the preamp output, referred to the input as for preamp_mv (the gain from
*              an AC source in its own RAMP_P feed), holds the lines' noise and its preamp's; the
*              lines' share is what it adds to preamp_mv, in power.  At code 512 the noise common to
*              all units (servo, reference diode: IRAMP's) cancels in RAMP_P - RAMP_N; near the ends
*              (RP carries K units, RN 1023 - K) it does not.
*   input_mv_cK  sqrt(ktc^2 + preamp^2 + ramps_sampled^2 + ramps_decision_cK^2)
*   worst_code the code of the largest input_mv_cK (the first of equals in the order 16, 512, 1007)
*   ramps_mv   the lines' part at the worst code, sqrt(ramps_sampled^2 + ramps_decision^2): the
*              generator's, with the line's metal and the other 63 columns' switches, which add
*              little (docs/notes/noise_sampled.md)
*   input_mv   input_mv at the worst code.
* Conservative: the sampled and decision parts add in power over the whole band from 1 kHz, with no
* correlation between the two instants taken.  Noise much slower than the time from the sample to
* the decision is held in both and cancels in their difference (where the generator's state is the
* same at both instants), so slow noise from 1 kHz up to about 1/((k + 1) x 50 ns) is counted twice
* where it partly cancels.
* The sampled part is taken with ideal inputs (the accumulator's own noise is not the column's; its
* 5 kohm would narrow the band that the switches pass, so ideal inputs count more of the lines'
* noise).  The lines carry the channel's load (spice/channel.sp): 31 ohm and 2 x 150 fF of metal,
* 32 pF of MIM at the columns, and the other 63 columns (spice/column_load.sp, on the same TS: their
* 63 Cs on the inputs through their switches while tracking, floating in hold), whose switches'
* noise on the shared lines counts in the lines' share.
* A part whose power difference is negative beyond the rounding of the values carried between
* analyses (six digits: 1e-4 of the reference's power), or a failed .ac or .noise, ends the run with
* an error (ngspice exits 1) and no input_mv.  Within that rounding a difference reads zero.
* The bench's own resistors (DC paths of the floating top plates) are noiseless (noisy=0); the bias
* currents and VREF are ideal.
* No KLU (it breaks .noise).
* The columns are the drawn one as signoff supplies it (extracted); the bench reaches their top
* plates and preamp outputs by hierarchical name (xcol.topp), which ngspice's flattening of the
* subcircuit joins to the column's own nets.
* CPU: about 1.7 to 2.3 minutes a run, one thread (six .noise and five .ac analyses, four resets;
* docs/notes/noise_sampled.md).
.include spice/column.sp
.include spice/column_load.sp
.include spice/ramp_gen.sp

* code: the generator's DAC code (alterparam in .control); track = 1 puts TS high (the sampling state)
.param code = 512
.param track = 0
.func th(i) {floor(code/8) > i ? vdd : 0}

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vts ts 0 {track*vdd}
* CLK high: the columns' CK low, the latches in reset; RST low
vclk clk 0 {vdd}
vrst rst 0 0
* a lone Cs for its value at the corner
vcs csref 0 dc 0 ac 1
xcref csref 0 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=138.61

* ---- xcol: the column on ideal, noiseless lines at the code-512 level ----
* inputs ideal 0.8 V (AC for the track-mode gain); lines straight from ideal sources (AC in RAMP_P for
* the hold-mode gain)
ib vdd ib dc 10u
vip vip 0 dc 0.8 ac 0
vin vin 0 0.8
vrp rp1 0 dc 0.35379 ac 1
vrn rn1 0 dc 0.35379
* DC path for the floating top plates in hold (noiseless, 1 Gohm: no effect above 1 kHz)
rbp xcol.topp vcm 1g noisy=0
rbn xcol.topn vcm 1g noisy=0
xcol vdd 0 ib vcm vip vin rp1 rn1 ts clk rst comp column
ccomp comp 0 5f
* its capacitor voltage difference (TOPP - RAMP_N) - (TOPN - RAMP_P), by noiseless VCVS
evc1a vc1 vc1m xcol.topp rn1 1
evc1b vc1m 0 rp1 xcol.topn 1

* ---- the ramp generator at code `code` from DC levels: T0..T{floor(code/8) - 1} high, B = code mod 8;
* TRIM = 32 ----
ibs vdd ib_srv 10u
ibp vdd ib_bufp 10u
ibn vdd ib_bufn 10u
vref vref 0 0.5
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 {vdd}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt0 t0 0 {th(0)}
vt1 t1 0 {th(1)}
vt2 t2 0 {th(2)}
vt3 t3 0 {th(3)}
vt4 t4 0 {th(4)}
vt5 t5 0 {th(5)}
vt6 t6 0 {th(6)}
vt7 t7 0 {th(7)}
vt8 t8 0 {th(8)}
vt9 t9 0 {th(9)}
vt10 t10 0 {th(10)}
vt11 t11 0 {th(11)}
vt12 t12 0 {th(12)}
vt13 t13 0 {th(13)}
vt14 t14 0 {th(14)}
vt15 t15 0 {th(15)}
vt16 t16 0 {th(16)}
vt17 t17 0 {th(17)}
vt18 t18 0 {th(18)}
vt19 t19 0 {th(19)}
vt20 t20 0 {th(20)}
vt21 t21 0 {th(21)}
vt22 t22 0 {th(22)}
vt23 t23 0 {th(23)}
vt24 t24 0 {th(24)}
vt25 t25 0 {th(25)}
vt26 t26 0 {th(26)}
vt27 t27 0 {th(27)}
vt28 t28 0 {th(28)}
vt29 t29 0 {th(29)}
vt30 t30 0 {th(30)}
vt31 t31 0 {th(31)}
vt32 t32 0 {th(32)}
vt33 t33 0 {th(33)}
vt34 t34 0 {th(34)}
vt35 t35 0 {th(35)}
vt36 t36 0 {th(36)}
vt37 t37 0 {th(37)}
vt38 t38 0 {th(38)}
vt39 t39 0 {th(39)}
vt40 t40 0 {th(40)}
vt41 t41 0 {th(41)}
vt42 t42 0 {th(42)}
vt43 t43 0 {th(43)}
vt44 t44 0 {th(44)}
vt45 t45 0 {th(45)}
vt46 t46 0 {th(46)}
vt47 t47 0 {th(47)}
vt48 t48 0 {th(48)}
vt49 t49 0 {th(49)}
vt50 t50 0 {th(50)}
vt51 t51 0 {th(51)}
vt52 t52 0 {th(52)}
vt53 t53 0 {th(53)}
vt54 t54 0 {th(54)}
vt55 t55 0 {th(55)}
vt56 t56 0 {th(56)}
vt57 t57 0 {th(57)}
vt58 t58 0 {th(58)}
vt59 t59 0 {th(59)}
vt60 t60 0 {th(60)}
vt61 t61 0 {th(61)}
vt62 t62 0 {th(62)}
vt63 t63 0 {th(63)}
vt64 t64 0 {th(64)}
vt65 t65 0 {th(65)}
vt66 t66 0 {th(66)}
vt67 t67 0 {th(67)}
vt68 t68 0 {th(68)}
vt69 t69 0 {th(69)}
vt70 t70 0 {th(70)}
vt71 t71 0 {th(71)}
vt72 t72 0 {th(72)}
vt73 t73 0 {th(73)}
vt74 t74 0 {th(74)}
vt75 t75 0 {th(75)}
vt76 t76 0 {th(76)}
vt77 t77 0 {th(77)}
vt78 t78 0 {th(78)}
vt79 t79 0 {th(79)}
vt80 t80 0 {th(80)}
vt81 t81 0 {th(81)}
vt82 t82 0 {th(82)}
vt83 t83 0 {th(83)}
vt84 t84 0 {th(84)}
vt85 t85 0 {th(85)}
vt86 t86 0 {th(86)}
vt87 t87 0 {th(87)}
vt88 t88 0 {th(88)}
vt89 t89 0 {th(89)}
vt90 t90 0 {th(90)}
vt91 t91 0 {th(91)}
vt92 t92 0 {th(92)}
vt93 t93 0 {th(93)}
vt94 t94 0 {th(94)}
vt95 t95 0 {th(95)}
vt96 t96 0 {th(96)}
vt97 t97 0 {th(97)}
vt98 t98 0 {th(98)}
vt99 t99 0 {th(99)}
vt100 t100 0 {th(100)}
vt101 t101 0 {th(101)}
vt102 t102 0 {th(102)}
vt103 t103 0 {th(103)}
vt104 t104 0 {th(104)}
vt105 t105 0 {th(105)}
vt106 t106 0 {th(106)}
vt107 t107 0 {th(107)}
vt108 t108 0 {th(108)}
vt109 t109 0 {th(109)}
vt110 t110 0 {th(110)}
vt111 t111 0 {th(111)}
vt112 t112 0 {th(112)}
vt113 t113 0 {th(113)}
vt114 t114 0 {th(114)}
vt115 t115 0 {th(115)}
vt116 t116 0 {th(116)}
vt117 t117 0 {th(117)}
vt118 t118 0 {th(118)}
vt119 t119 0 {th(119)}
vt120 t120 0 {th(120)}
vt121 t121 0 {th(121)}
vt122 t122 0 {th(122)}
vt123 t123 0 {th(123)}
vt124 t124 0 {th(124)}
vt125 t125 0 {th(125)}
vt126 t126 0 {th(126)}
xgen vdd 0 ib_srv ib_bufp ib_bufn vref tr0 tr1 tr2 tr3 tr4 tr5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82
+ t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105
+ t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124
+ t125 t126 b0 b1 b2 rp rn genp genn ramp_gen

* ---- the lines and their load, as in the channel (spice/channel.sp) ----
* 1 mm of metal 2, 4 um wide: 31 ohm, 2 x 150 fF (the line's own resistance makes noise)
rlinep genp gp 31
clinep1 genp 0 150f
clinep2 gp 0 150f
rlinen genn gn 31
clinen1 genn 0 150f
clinen2 gn 0 150f
* line capacitors: 32 pF of MIM on each line at the columns
xcdp gp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16
xcdn gn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16
* the other 63 columns on the same TS, sampling ideal 0.8 V inputs of their own (a uniform scene);
* DC path for their floating top plates in hold (noiseless)
vip63 vip63 0 0.8
vin63 vin63 0 0.8
rbp63 xload.topp vcm 1g noisy=0
rbn63 xload.topn vcm 1g noisy=0
xload vdd 0 vip63 vin63 gp gn ts column_load

* ---- xcol2: the measured column on the generator's lines ----
* inputs ideal 0.8 V (AC for the track-mode gain); AC in series with its RAMP_P feed (hold-mode gain)
ib2 vdd ib2 dc 10u
vip2 vip2 0 dc 0.8 ac 0
vin2 vin2 0 0.8
vacr rp2 gp dc 0 ac 1
rbp2 xcol2.topp vcm 1g noisy=0
rbn2 xcol2.topn vcm 1g noisy=0
xcol2 vdd 0 ib2 vcm vip2 vin2 rp2 gn ts clk rst comp2 column
ccomp2 comp2 0 5f
evc2a vc2 vc2m xcol2.topp gn 1
evc2b vc2m 0 rp2 xcol2.topn 1

.control
set num_threads=1
echo "noise: the column's preamp, kT/C, and the ramp lines' noise at the sample (code 512) and at the decision (codes 16, 512, 1007)"
* Each analysis starts from a fresh plot whose sentinel (frequency or onoise_total = -1) is still
* there if the analysis failed: a failed analysis is caught, never read as a number.  Results are
* carried between analyses as variables (six digits), the plots destroyed.

* ---- 1. the preamp's part and kT/C: xcol in hold, code 512 ----
setplot new
let frequency = -1
ac lin 1 100k 100k
if real(frequency) < 0
  echo "ERROR: the hold-mode .ac failed"
  quit 1
end
let gx = abs(v(xcol.po) - v(xcol.pn))/0.985
set gxv = "$&gx"
let cs = imag(-i(vcs))/(2*pi*100k)
set csv = "$&cs"
let tk = @rbp[temp] + 273.15
set tkv = "$&tk"
destroy all
setplot new
let onoise_total = -1
noise v(xcol.po,xcol.pn) vrp dec 20 1k 10g
if onoise_total < 0
  echo "ERROR: the preamp's .noise failed"
  quit 1
end
* onoise_total is the integrated output noise in V rms
let pre = onoise_total/$gxv*1000
set prev = "$&pre"
destroy all
echo "preamp gain from the input (V/V): $gxv"
echo "preamp_mv = $prev"
let ktc = sqrt(2*1.380649e-23*$tkv/$csv)*1000
let csf = $csv*1e15
echo "temperature (K): $tkv, Cs (fF): $&csf"
set ktcv = "$&ktc"
echo "ktc_mv = $ktcv"

* ---- 2. the sampled part: xcol and xcol2 track (TS high), code 512 ----
alterparam track = 1
reset
alter @vrp[acmag] = 0
alter @vacr[acmag] = 0
alter @vip[acmag] = 1
alter @vip2[acmag] = 1
setplot new
let frequency = -1
ac lin 1 100k 100k
if real(frequency) < 0
  echo "ERROR: the track-mode .ac failed"
  quit 1
end
* the capacitor voltage difference per volt of differential input (1 at low frequency)
let g1 = abs(v(vc1))
let g2 = abs(v(vc2))
set g1v = "$&g1"
set g2v = "$&g2"
echo "track-mode gain to the capacitor voltage difference (V/V): ideal lines $g1v, generator's $g2v"
destroy all
setplot new
let onoise_total = -1
noise v(vc1) vip dec 20 1k 10g
if onoise_total < 0
  echo "ERROR: the ideal-line track .noise failed"
  quit 1
end
let s1 = onoise_total/$g1v
set s1v = "$&s1"
destroy all
setplot new
let onoise_total = -1
noise v(vc2) vip2 dec 20 1k 10g
if onoise_total < 0
  echo "ERROR: the generator-line track .noise failed"
  quit 1
end
let s2 = onoise_total/$g2v
set s2v = "$&s2"
destroy all
let ktr = $s1v*1000
echo "ktc_track_mv = $&ktr"
let ds = $s2v^2 - $s1v^2
if ds < -1e-4*$s1v^2
  echo "ERROR: the sampled part's power difference is negative: $&ds V^2"
  quit 1
end
let smp = 0.985*sqrt(max(0, ds))*1000
set smpv = "$&smp"
echo "ramps_sampled_mv = $smpv"

* ---- 3. the decision part at each code: xcol2 holds (TS low) on the generator's lines ----
alterparam track = 0
set worstv = -1
foreach k 16 512 1007
  alterparam code = $k
  reset
  setplot new
  let frequency = -1
  ac lin 1 100k 100k
  if real(frequency) < 0
    echo "ERROR: the hold-mode .ac failed at code $k"
    quit 1
  end
  let gx2 = abs(v(xcol2.po) - v(xcol2.pn))/0.985
  set gx2v = "$&gx2"
  destroy all
  setplot new
  let onoise_total = -1
  noise v(xcol2.po,xcol2.pn) vacr dec 20 1k 10g
  if onoise_total < 0
    echo "ERROR: the decision .noise failed at code $k"
    quit 1
  end
  let comb = onoise_total/$gx2v*1000
  set combv = "$&comb"
  destroy all
  let dd = $combv^2 - $prev^2
  if dd < -1e-4*$prev^2
    echo "ERROR: the decision part's power difference is negative at code $k: $&dd mV^2"
    quit 1
  end
  let dec = sqrt(max(0, dd))
  let tot = sqrt($ktcv^2 + $prev^2 + $smpv^2 + dec^2)
  echo "preamp gain from the input at code $k (V/V): $gx2v; column and ramps (mV): $combv"
  echo "ramps_decision_mv_c$k = $&dec"
  echo "input_mv_c$k = $&tot"
  if tot > $worstv
    set worstv = "$&tot"
    set worstk = $k
    set worstd = "$&dec"
  end
end
let rmp = sqrt($smpv^2 + $worstd^2)
echo "worst_code = $worstk"
echo "ramps_mv = $&rmp"
echo "input_mv = $worstv"
.endc
.end
