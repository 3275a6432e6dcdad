* ramp_buffer: unity-gain buffer for one ramp line (RP -> RAMP_P or RN -> RAMP_N).
* Two-stage Miller op-amp with its inverting input tied to OUT: a PMOS-input (lvt) folded-cascode
* first stage and a class-AB output stage (floating class-AB control between the two output gates,
* Monticelli type), cascode (indirect) Miller compensation from OUT to the cascodes' sources PR and FR.
* Input and output 0.1 to 0.65 V at 1.62 to 1.98 V, 0 to 85 C. Load: one ramp line (65 pF of
* bottom plates behind the line, see benches/buffer.sp).
* IB: 10 uA into an NMOS diode; every bias is a mirror of it.
* Currents (tt): tail 300 uA, folding sinks 2 x 300 uA (the top mirror carries 2 x 150 uA), output
* quiescent 200 uA (20 x the 10 uA replicas), bias branches 5 x 10 uA: about 0.77 mA from VDD with
* the 10 uA at IB (benches/buffer.sp prints iq_ua).
* Noise (review R17): the first stage's noise reaches OUT over the closed-loop band, so the output noise
* power goes as (1 + gm_sink/gm_pair + gm_mirror/gm_pair)/Cc; the sinks (folding, 2 x the pair's
* current) made most of it. The first stage is three times the first cut's (tail 100 uA, pair m=12,
* sinks m=10) with wider pair fingers per microamp (gm/Id up) and Miller capacitors of 6.9 pF, so
* gm_pair/Cc and the settling stay near the first cut's while the output noise is about 2.2 times lower
* in power (docs/notes/buffer.md, item 11).
* Wells: the input pair sits in its own n-well tied to TAIL; MA in its own n-well tied to X; XPA1 in
* its own n-well tied to PA1 (no body effect where the stacks are tight at 1.62 V).
* Junction areas: ad = as = W*0.29, pd = ps = 2*(W + 0.29) per finger.
.subckt ramp_buffer VDD VSS IB IN OUT

* ---------------- bias ----------------
* IB diode: 10 uA; the unit of every NMOS mirror below (W/L = 8: Vdsat about 0.1 V)
XMB   IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16 L=2 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA sink into the PMOS bias diode
XMB1  VBP  IB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16 L=2 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS bias diode, 10 uA; lvt, W/L = 16: the unit of the tail and the 10 uA sources
XMPB  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=48 L=2 m=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* NMOS cascode gate: 10 uA into a narrow diode (W/L = 0.8): Vgs(M5) plus about 0.17 V at tt, so
* the pair drains sit at 0.15 (ss) to 0.2 V (ff): sinks saturated, pair saturated at IN = 0.1 V
XMB2  VBNC VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=48 L=2 m=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNC  VBNC VBNC VSS  VSS  sky130_fd_pr__nfet_01v8     W=1.2 L=1.5 m=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* PMOS cascode gate: 10 uA out of a small lvt diode (W/L = 2): Vsg(M10) plus the Vsd of M7, M8
XMB3  VBPC IB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16 L=2 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC  VBPC VBPC VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bypass capacitors on the two cascode gates (review R17): with cascode compensation the cascodes'
* sources PR and FR carry the Miller capacitors, so noise on VBPC and VBNC reaches OUT directly. Their
* bias devices (XMB3, XMPC, XMB2, XMNC) made about half of the buffer's output noise power (noise
* bench, tt, 85 C, per-device summary). 4 pF each (MIM 44 x 44 um) puts the bias poles near 4 MHz
* (VBPC: 1/gm of XMPC about 7 kohm) and 2.5 MHz (VBNC: about 16 kohm), below the band the preamp
* sees; VBPC is bypassed to VDD (the PMOS cascodes' sources follow VDD), VBNC to VSS.
XCBP  VBPC VDD  sky130_fd_pr__cap_mim_m3_1 W=44 L=44 MF=1
XCBN  VBNC VSS  sky130_fd_pr__cap_mim_m3_1 W=44 L=44 MF=1
* class-AB gate bias of the floating PMOS MA: VDD - Vsg(XPA2, replica of MPO) - Vsg(XPA1, replica
* of MA), 10 uA; XPA1 body on its source keeps the stack inside 1.62 V at ss, 0 C
XMB4  VGA  IB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16 L=2 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA2  PA1  PA1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.7 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA1  VGA  VGA  PA1  PA1  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-AB gate bias of the floating NMOS MB: Vgs(XNB2, replica of MNO) + Vgs(XNB1, replica of
* MBF), 10 uA; lvt so that the two-Vgs stack leaves the PMOS source XMB5 saturated at ss
XMB5  VGB  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=48 L=2 m=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XNB1  VGB  VGB  NB1  VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.3 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2  NB1  NB1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- stage 1: PMOS lvt pair, folded cascode ----------------
* tail: 30 x XMPB, 300 uA; W/L = 720 for a small Vdsat: saturated at IN = 0.65 V, ss, 1.62 V
XM0   TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=48 L=2 m=30 ad=13.92 as=13.92 pd=96.58 ps=96.58
* input pair, lvt, body on TAIL (no body effect at the top of the range), 150 uA each, W/L = 450:
* half the first cut's current per finger, closer to weak inversion (more gm per microamp, so the
* sinks' and the mirror's noise counts less against the pair's); L = 0.8 for matching and output
* resistance.
* M1 (inverting, through the mirror) on OUT; M2 (direct path to X, Y) on IN
XM1   FL   OUT  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt W=5 L=0.8 m=72 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2   FR   IN   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt W=5 L=0.8 m=72 ad=1.45 as=1.45 pd=10.58 ps=10.58
* folding sinks: 30 x XMB, 300 uA each (the tail's 300 uA can swing fully to one side: with sinks at
* 1.5 x the pair's current the 0.26 V jump slewed into a cut-off cascode and took 58 to 72 ns);
* W/L = 240, L = 2: Vdsat about 0.1 V (the pair drains sit at 0.16 V at ss) and high output resistance
XM3   FL   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16 L=2 m=30 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4   FR   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16 L=2 m=30 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS cascodes, 150 uA each, W/L = 60
XM5   NL   VBNC FL   VSS  sky130_fd_pr__nfet_01v8     W=5 L=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6   Y    VBNC FR   VSS  sky130_fd_pr__nfet_01v8     W=5 L=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS load: low-voltage cascode mirror, 150 uA each. M7, M8 standard Vt, W/L = 240: their Vsg
* (0.65 V at ff, 1.0 V at ss) leaves room for the lvt cascode M9 at every corner
XM7   PL   NL   VDD  VDD  sky130_fd_pr__pfet_01v8     W=5 L=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8   PR   NL   VDD  VDD  sky130_fd_pr__pfet_01v8     W=5 L=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9   NL   VBPC PL   VDD  sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM10  X    VBPC PR   VDD  sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* floating class-AB control between X (PMOS output gate) and Y (NMOS output gate), about 25 uA
* each: MA at XPA1's density (12/5 of its width), MBF at XNB1's (10/4); body of MA on X
XMA   Y    VGA  X    X    sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBF  X    VGB  Y    VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.3 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- stage 2: class-AB output ----------------
* PMOS output, lvt, 20 x XPA2: 200 uA quiescent (tt); L = 0.7 keeps its Vsg near 0.6 V (ff) to
* 0.8 V (ss), which is the room that M8 and M10 need above X
XMPO  OUT  X    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.7 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS output, lvt, 20 x XNB2: 200 uA quiescent (tt); W/L = 3200 puts it deep in weak inversion so
* that its Vdsat is near the 2 kT/q floor with OUT at 0.1 V (about 50 mV at ss, 0 C)
XMNO  OUT  Y    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 m=240 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitors, about 6.9 pF each (MIM 58 x 58 um), OUT to the cascodes' sources PR and FR, bottom
* plates on OUT: UGB about 19 MHz at ss (sampling load), one-LSB settling about 15 ns at ss against the
* 20 ns row; slew about 13 V/us (the 0.26 V jump in about 50 ns against 175). The size sets the band
* over which the first stage's noise reaches the lines: 54 um read 14 ns and a 5 % higher generator
* noise, 62 um 17 ns and a kick of 70 ns against 75 at ss (scratch runs, item 11). The first cut's
* 0.84 pF gave 53 deg at ss transistors with low R and C (benches/crossings.toml)
XCC1  PR   OUT  sky130_fd_pr__cap_mim_m3_1 W=58 L=58 MF=1
XCC2  FR   OUT  sky130_fd_pr__cap_mim_m3_1 W=58 L=58 MF=1
* estimates: MIM bottom plates (on OUT) 260 fF each, about 4 % of each Miller capacitor; wiring of OUT and the output gates
CBP1  OUT  VSS  260f
CBP2  OUT  VSS  260f
CWX   X    VSS  10f
CWY   Y    VSS  10f
CWO   OUT  VSS  20f
.ends ramp_buffer
