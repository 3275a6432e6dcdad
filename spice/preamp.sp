* preamp: three-stage pre-amplifier of the column comparator (skydualramp)
* Ports: VDD VSS IB INP INN OUTP OUTN.  OUTP rises when INP > INN.
* Each stage: an NMOS pair with an lvt PMOS diode load and a cross-coupled lvt PMOS load at
* half the diode's width (cross/diode = 0.5: gain 2*gm_n/gm_diode, no hysteresis).
* Aim: gain >= 60 in all; the preamp's output must cross zero well before the strobe 9 ns after a
* +-0.5 LSB step (comparator bench, resolve runs), on the drawn column extracted, where A1P/A1N
* carry their wiring and the latch decides later than on the schematic.  Stage 1's loads are as
* long as that leaves room for (design note on the column, items 21 and 22).
* Bias: IB takes 10 uA from the bench into an NMOS diode; the tails mirror it x7.5, x4, x2
* (75, 40, 20 uA: about 15 uA more than the 75/30/15 of the earlier sizing, for the speed that
* stage 1's larger loads take).
* Offset (column, ss): the split by device and the 30-sample figures are in the design note on
* the column, items 21 and 22.
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29) on every device.
.subckt preamp VDD VSS IB INP INN OUTP OUTN

* --- bias: 10 uA diode (W/L = 8 so that the tails keep Vdsat near 0.1 V at ss) ---
xmb  IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- stage 1: 75 uA.  Input pair lvt: at ss, 0 C a standard pair at VCM = 0.8 V leaves its tail
* only 93 mV (R6); the lvt pair leaves about 0.21 V.  W*L = 30 um2: sigma(dVt) = 5.456 mV*sqrt(2)/sqrt(30)
* = 1.41 mV, 1.70 mV at the column's input through the gates' capacitive divider (split by device,
* schematic, ss).  A wider pair cut its own share but slowed stage 1 and raised every later share
* through that divider (120/0.5: 1.37 mV, but the preamp crossed zero 0.2 ns before the strobe).
* Loads: lvt pfet (its match is 10.89 mV um, against 5.856 for the standard pfet; standard loads
* with an lvt stage-2 pair did not resolve on the drawn column).  75/0.75 and 37.5/0.75: the same
* W/L as the 60/0.6 of the first sizing at 1.56x its area, so that their share of the offset falls
* by about 1.25 (1.60 mV at the input before).  Longer loads (80/1.6, 120/1.2) cut it further on
* the schematic but load A1P/A1N so that the drawn column's first decision after a +-0.5 LSB step
* went wrong at ss, and with 90/0.9 one sample of 30 did (item 22).
xt1  T1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xa1  A1N INP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xa2  A1P INN T1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xd11 A1N A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58
xd12 A1P A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58
xc11 A1N A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xc12 A1P A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
* A1P rises when INP > INN.

* --- stage 2: 40 uA (30 before: stage 2 gains the speed that stage 1's loads cost).  Standard
* pair (its inputs sit near 1 V), W*L = 8 um2, referred to the input through stage 1's gain of about 4.
* Loads W/L 40 at L = 0.7 (was 0.5): twice the area, their share about 1/sqrt(2) of the earlier
* (stage 2 in all 0.96 mV before, 0.75 mV with these loads on the 120/1.2 stage-1 loads, item 21).
xt2  T2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1  A2N A1P T2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2  A2P A1N T2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd21 A2N A2N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58
xd22 A2P A2P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58
xc21 A2N A2P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xc22 A2P A2N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
* A2P rises when INP > INN.

* --- stage 3: 20 uA (15 before, for speed), drives the latch only: about 0.4 mV at the input ---
xt3  T3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xe1  OUTN A2P T3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xe2  OUTP A2N T3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd31 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd32 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc31 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc32 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OUTP rises when INP > INN (A2P drives xe1, whose drain is OUTN).

* wiring between stages (estimates): 2 fF a node
cw1 A1P VSS 2f
cw2 A1N VSS 2f
cw3 A2P VSS 2f
cw4 A2N VSS 2f
.ends preamp
