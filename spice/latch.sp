* latch: StrongARM latch with a set-reset hold buffer (skydualramp column comparator)
* Ports: VDD VSS CK RST INP INN COMP
* CK high: compare (tail on, reset switches off); CK low: reset (A, B, X1, X2 pulled to VDD).
* INP > INN: the INP side discharges first, A falls, and the hold buffer sets COMP = 1.
* Hold buffer: SA = NOT(A), SB = NOT(B); QB = NOR(SA, Q), Q = NOR(SB, QB, RST); COMP = NOR(QB, RST).
* With A = B = 1 (reset phase) it keeps the last decision.  RST high holds Q = 0 and forces COMP = 0
* at the output gate itself, whatever the latch decides meanwhile (QB then follows NOT(SA): with Q
* held low it is no latch), so a bench that starts with RST high has one defined operating point;
* when RST falls, COMP is NOT(QB) of the hold buffer as it stands (QB = 1 in the reset phase, so
* COMP stays 0 until the next decision).
* Input pair W*L = 1.2 um2 (sigma about 4.3 mV, i.e. about 0.07 mV referred through the preamp's 65).
* Scratch run (ss, 1.62 V, 0 C, +-7.5 mV about 0.98 V through 3 kohm, CK from the column's inverter):
* 15 mV resolved from CK to COMP in 0.53 ns (rising) and 0.68 ns (falling).
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt latch VDD VSS CK RST INP INN COMP
* StrongARM core
xm0  S   CK  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1  X1  INP S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2  X2  INN S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3  A   B   X1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4  B   A   X2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5  A   B   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6  B   A   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches
xr1  A   CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2  B   CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3  X1  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4  X2  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A and B drive two identical inverters, whose inputs look the same whatever the hold buffer holds
* (both outputs are low in every reset); a set-reset latch loading A and B directly made the
* decision depend on the last one (about 20 mV at the latch input at ff, design note).
xi1p SA  A   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n SA  A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi2p SB  B   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n SB  B   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* hold buffer, NOR set-reset latch: QB = NOR(SA, Q); Q = NOR(SB, QB, RST)
xh1  P1  SA  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2  QB  Q   P1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3  QB  SA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xh4  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xh5  P2  SB  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh6  P3  RST P2  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh7  Q   QB  P3  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh8  Q   SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xh9  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xh10 Q   RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* output gate COMP = NOR(QB, RST): two PMOS in series at 3/0.15 (the 2/0.15 inverter's pull-up
* that they replace, widened for the stack), two NMOS in parallel at 1/0.15 (the inverter's)
xo1  PO1  RST VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo3  COMP QB  PO1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo2  COMP QB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4  COMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wiring (estimates)
cwa A VSS 1f
cwb B VSS 1f
cwq Q VSS 0.5f
cwsa SA VSS 0.5f
cwsb SB VSS 0.5f
cwqb QB VSS 0.5f
.ends latch
