* noise: input-referred noise of the column, an estimate from .noise plus kT/C.
* Figures (mV rms, referred to the converter's differential input, i.e. to the top-plate difference):
*   preamp_mv  the preamp's output noise from .noise, integrated from 1 kHz to 10 GHz (its whole
*              bandwidth; flicker included from 1 kHz, about 1/51 us), divided by the gain from the
*              input to the preamp output.  The preamp sits as in the column during a conversion:
*              TS low, so S5/S6 join the gates to the sampled top plates, whose capacitors go to the
*              ramp lines; the latch (in reset) loads the outputs.  The input is an AC source in
*              RAMP_P's feed; its gain is turned into input units with x = a_nom*(dRAMP_P - dRAMP_N),
*              a_nom = 0.985 (as in the comparator bench).
*   ktc_mv     kT/C of the two sampling capacitors, differential: sqrt(2*k*T/Cs), T the run's
*              temperature (read from a bench resistor), Cs an AC measurement of a lone
*              cap_mim_m3_1 of the sampler's size at the corner (Cp left out: a slight over-estimate).
*   ramps_mv   the ramp generator's part: a second column rides the generator's loaded lines (code
*              512), its .noise at the preamp output referred to the input as above holds ramps
*              and preamp together (column_and_ramps_mv); ramps_mv is what it adds to preamp_mv.
*   input_mv   the root-sum-square of column_and_ramps_mv and ktc_mv.  The bench's own resistors (ramp line, VCM feed, DC bias of the
*              floating top plates) are noiseless (noisy=0) so that only the column's devices count.
* No KLU (it breaks .noise).
* The columns are the drawn one as signoff supplies it (extracted); the bench reaches their top
* plates and preamp outputs by hierarchical name (xcol.topp), which ngspice's flattening of the
* subcircuit joins to the column's own nets.
.include spice/column.sp

vdd vdd 0 {vdd}
ib vdd ib dc 10u
vcm vcm 0 0.8
* inputs: ideal 0.8 V (the accumulator's own noise is not the column's)
vip vip 0 0.8
vin vin 0 0.8
* ramps at the code-512 level through the ramp line (noiseless here); AC input in RAMP_P's feed
vrp rps 0 dc 0.35379 ac 1
vrn rns 0 dc 0.35379
rrp rps ramp_p 125 noisy=0
rrn rns ramp_n 125 noisy=0
vts ts 0 0
* a lone Cs for its value at the corner
vcs csref 0 dc 0 ac 1
xcref csref 0 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=138.61
* CLK high: the column's CK low, the latch in reset; RST low
vclk clk 0 {vdd}
vrst rst 0 0
* DC path for the floating top plates in hold (noiseless, 1 Gohm: no effect above 1 kHz)
rbp xcol.topp vcm 1g noisy=0
rbn xcol.topn vcm 1g noisy=0
xcol vdd 0 ib vcm vip vin ramp_p ramp_n ts clk rst comp column
ccomp comp 0 5f

* ---- the ramp generator's part: servo, array, buffers at code 512 ----
* A second column (xcol2) rides the generator's loaded lines instead of ideal sources, so
* its .noise holds the ramps' noise as the preamp filters it, plus the preamp's own. The ramps'
* differential noise moves the crossing one for one with the input, times a = Cs/(Cs + Cp).
* The input for the gain is an AC source in series with that column's RAMP_P feed.
* Code 512 from DC levels: T0..T63 high, T64..T126 and B low; TRIM = 32. Bench resistors noiseless.
.include spice/ramp_gen.sp
vhi vhi 0 {vdd}
ibs vdd ib_srv 10u
ibp vdd ib_bufp 10u
ibn vdd ib_bufn 10u
vref0 vref0 0 dc 0.5 ac 1
rref vref0 vref 1k noisy=0
rrtr0 rtr0 0 1k noisy=0
rrtr1 rtr1 0 1k noisy=0
rrtr2 rtr2 0 1k noisy=0
rrtr3 rtr3 0 1k noisy=0
rrtr4 rtr4 0 1k noisy=0
rrtr5 rtr5 vhi 1k noisy=0
rrb0 rb0 0 1k noisy=0
rrb1 rb1 0 1k noisy=0
rrb2 rb2 0 1k noisy=0
rrt0 rt0 vhi 1k noisy=0
rrt1 rt1 vhi 1k noisy=0
rrt2 rt2 vhi 1k noisy=0
rrt3 rt3 vhi 1k noisy=0
rrt4 rt4 vhi 1k noisy=0
rrt5 rt5 vhi 1k noisy=0
rrt6 rt6 vhi 1k noisy=0
rrt7 rt7 vhi 1k noisy=0
rrt8 rt8 vhi 1k noisy=0
rrt9 rt9 vhi 1k noisy=0
rrt10 rt10 vhi 1k noisy=0
rrt11 rt11 vhi 1k noisy=0
rrt12 rt12 vhi 1k noisy=0
rrt13 rt13 vhi 1k noisy=0
rrt14 rt14 vhi 1k noisy=0
rrt15 rt15 vhi 1k noisy=0
rrt16 rt16 vhi 1k noisy=0
rrt17 rt17 vhi 1k noisy=0
rrt18 rt18 vhi 1k noisy=0
rrt19 rt19 vhi 1k noisy=0
rrt20 rt20 vhi 1k noisy=0
rrt21 rt21 vhi 1k noisy=0
rrt22 rt22 vhi 1k noisy=0
rrt23 rt23 vhi 1k noisy=0
rrt24 rt24 vhi 1k noisy=0
rrt25 rt25 vhi 1k noisy=0
rrt26 rt26 vhi 1k noisy=0
rrt27 rt27 vhi 1k noisy=0
rrt28 rt28 vhi 1k noisy=0
rrt29 rt29 vhi 1k noisy=0
rrt30 rt30 vhi 1k noisy=0
rrt31 rt31 vhi 1k noisy=0
rrt32 rt32 vhi 1k noisy=0
rrt33 rt33 vhi 1k noisy=0
rrt34 rt34 vhi 1k noisy=0
rrt35 rt35 vhi 1k noisy=0
rrt36 rt36 vhi 1k noisy=0
rrt37 rt37 vhi 1k noisy=0
rrt38 rt38 vhi 1k noisy=0
rrt39 rt39 vhi 1k noisy=0
rrt40 rt40 vhi 1k noisy=0
rrt41 rt41 vhi 1k noisy=0
rrt42 rt42 vhi 1k noisy=0
rrt43 rt43 vhi 1k noisy=0
rrt44 rt44 vhi 1k noisy=0
rrt45 rt45 vhi 1k noisy=0
rrt46 rt46 vhi 1k noisy=0
rrt47 rt47 vhi 1k noisy=0
rrt48 rt48 vhi 1k noisy=0
rrt49 rt49 vhi 1k noisy=0
rrt50 rt50 vhi 1k noisy=0
rrt51 rt51 vhi 1k noisy=0
rrt52 rt52 vhi 1k noisy=0
rrt53 rt53 vhi 1k noisy=0
rrt54 rt54 vhi 1k noisy=0
rrt55 rt55 vhi 1k noisy=0
rrt56 rt56 vhi 1k noisy=0
rrt57 rt57 vhi 1k noisy=0
rrt58 rt58 vhi 1k noisy=0
rrt59 rt59 vhi 1k noisy=0
rrt60 rt60 vhi 1k noisy=0
rrt61 rt61 vhi 1k noisy=0
rrt62 rt62 vhi 1k noisy=0
rrt63 rt63 vhi 1k noisy=0
rrt64 rt64 0 1k noisy=0
rrt65 rt65 0 1k noisy=0
rrt66 rt66 0 1k noisy=0
rrt67 rt67 0 1k noisy=0
rrt68 rt68 0 1k noisy=0
rrt69 rt69 0 1k noisy=0
rrt70 rt70 0 1k noisy=0
rrt71 rt71 0 1k noisy=0
rrt72 rt72 0 1k noisy=0
rrt73 rt73 0 1k noisy=0
rrt74 rt74 0 1k noisy=0
rrt75 rt75 0 1k noisy=0
rrt76 rt76 0 1k noisy=0
rrt77 rt77 0 1k noisy=0
rrt78 rt78 0 1k noisy=0
rrt79 rt79 0 1k noisy=0
rrt80 rt80 0 1k noisy=0
rrt81 rt81 0 1k noisy=0
rrt82 rt82 0 1k noisy=0
rrt83 rt83 0 1k noisy=0
rrt84 rt84 0 1k noisy=0
rrt85 rt85 0 1k noisy=0
rrt86 rt86 0 1k noisy=0
rrt87 rt87 0 1k noisy=0
rrt88 rt88 0 1k noisy=0
rrt89 rt89 0 1k noisy=0
rrt90 rt90 0 1k noisy=0
rrt91 rt91 0 1k noisy=0
rrt92 rt92 0 1k noisy=0
rrt93 rt93 0 1k noisy=0
rrt94 rt94 0 1k noisy=0
rrt95 rt95 0 1k noisy=0
rrt96 rt96 0 1k noisy=0
rrt97 rt97 0 1k noisy=0
rrt98 rt98 0 1k noisy=0
rrt99 rt99 0 1k noisy=0
rrt100 rt100 0 1k noisy=0
rrt101 rt101 0 1k noisy=0
rrt102 rt102 0 1k noisy=0
rrt103 rt103 0 1k noisy=0
rrt104 rt104 0 1k noisy=0
rrt105 rt105 0 1k noisy=0
rrt106 rt106 0 1k noisy=0
rrt107 rt107 0 1k noisy=0
rrt108 rt108 0 1k noisy=0
rrt109 rt109 0 1k noisy=0
rrt110 rt110 0 1k noisy=0
rrt111 rt111 0 1k noisy=0
rrt112 rt112 0 1k noisy=0
rrt113 rt113 0 1k noisy=0
rrt114 rt114 0 1k noisy=0
rrt115 rt115 0 1k noisy=0
rrt116 rt116 0 1k noisy=0
rrt117 rt117 0 1k noisy=0
rrt118 rt118 0 1k noisy=0
rrt119 rt119 0 1k noisy=0
rrt120 rt120 0 1k noisy=0
rrt121 rt121 0 1k noisy=0
rrt122 rt122 0 1k noisy=0
rrt123 rt123 0 1k noisy=0
rrt124 rt124 0 1k noisy=0
rrt125 rt125 0 1k noisy=0
rrt126 rt126 0 1k noisy=0
xgen vdd 0 ib_srv ib_bufp ib_bufn vref rtr0 rtr1 rtr2 rtr3 rtr4 rtr5 rt0 rt1 rt2 rt3 rt4 rt5 rt6
+ rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15 rt16 rt17 rt18 rt19 rt20 rt21 rt22 rt23 rt24 rt25
+ rt26 rt27 rt28 rt29 rt30 rt31 rt32 rt33 rt34 rt35 rt36 rt37 rt38 rt39 rt40 rt41 rt42 rt43 rt44
+ rt45 rt46 rt47 rt48 rt49 rt50 rt51 rt52 rt53 rt54 rt55 rt56 rt57 rt58 rt59 rt60 rt61 rt62 rt63
+ rt64 rt65 rt66 rt67 rt68 rt69 rt70 rt71 rt72 rt73 rt74 rt75 rt76 rt77 rt78 rt79 rt80 rt81 rt82
+ rt83 rt84 rt85 rt86 rt87 rt88 rt89 rt90 rt91 rt92 rt93 rt94 rt95 rt96 rt97 rt98 rt99 rt100
+ rt101 rt102 rt103 rt104 rt105 rt106 rt107 rt108 rt109 rt110 rt111 rt112 rt113 rt114 rt115
+ rt116 rt117 rt118 rt119 rt120 rt121 rt122 rt123 rt124 rt125 rt126 rb0 rb1 rb2 rrp_a rrn_a rgp
+ rgn ramp_gen
* each line's load: 1 mm of metal 2 and 64 columns' Cs (top plates held by 1 Gohm: floating)
rlp rgp gp64 125 noisy=0
rln rgn gn64 125 noisy=0
cl1p rgp 0 100f
cl2p gp64 0 100f
cl1n rgn 0 100f
cl2n gn64 0 100f
xc64p t64p gp64 sky130_fd_pr__cap_mim_m3_1 w=178.7 l=178.7
xc64n t64n gn64 sky130_fd_pr__cap_mim_m3_1 w=178.7 l=178.7
ct64p t64p 0 3.5p
ct64n t64n 0 3.5p
rt64p t64p vcm 1g noisy=0
rt64n t64n vcm 1g noisy=0
cb64p gp64 0 1.28p
cb64n gn64 0 1.28p
ib2 vdd ib2 dc 10u
vacr rp_col gp64 dc 0 ac 1
rbp2 xcol2.topp vcm 1g noisy=0
rbn2 xcol2.topn vcm 1g noisy=0
xcol2 vdd 0 ib2 vcm vip vin rp_col gn64 ts clk rst comp2 column
ccomp2 comp2 0 5f

.control
set num_threads=1
echo "noise: an estimate, preamp .noise over its bandwidth plus kT/C of the two sampling capacitors"
* ---- preamp in the hold state ----
op
ac lin 1 100k 100k
let gx = abs(v(xcol.po) - v(xcol.pn))/0.985
let gx2 = abs(v(xcol2.po) - v(xcol2.pn))/0.985
set gx2v = "$&gx2"
let cs = imag(-i(vcs))/(2*pi*100k)
set gxv = "$&gx"
set csv = "$&cs"
noise v(xcol.po,xcol.pn) vrp dec 20 1k 10g
* onoise_total is the integrated output noise in V rms
let pre = onoise_total/$gxv*1000
set prev = "$&pre"
echo "preamp gain from the input (V/V): $gxv"
echo "preamp_mv = $prev"
* ---- kT/C of the two sampling capacitors, differential ----
let tk = @rrp[temp] + 273.15
let ktc = sqrt(2*1.380649e-23*tk/$csv)*1000
let csf = $csv*1e15
echo "temperature (K): $&tk, Cs (fF): $&csf"
echo "ktc_mv = $&ktc"
set ktcv = "$&ktc"
* ---- the column on the generator's lines: ramps and preamp together, as the preamp filters them ----
noise v(xcol2.po,xcol2.pn) vacr dec 20 1k 10g
let comb = onoise_total/$gx2v*1000
set combv = "$&comb"
echo "column_and_ramps_mv = $combv"
let rmp = sqrt(max(0, $combv^2 - $prev^2))
echo "ramps_mv = $&rmp"
let tot = sqrt($combv^2 + $ktcv^2)
echo "input_mv = $&tot"
.endc
.end
