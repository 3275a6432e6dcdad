* sampler: input sampling switches, gate-hold switches and the two MIM capacitors (skydualramp column)
* Ports: VDD VSS VIP VIN VCM RAMP_P RAMP_N TS TOPP TOPN GP GN
*   S1 VIP-TOPP, S2 VIN-TOPN, S5 TOPP-GP, S6 TOPN-GN: lvt transmission gates (R7); S3 GP-VCM and
*   S4 GN-VCM: lvt NMOS alone (they pass only VCM = 0.8 V).
*   C_P: TOPP over RAMP_N (the falling ramp); C_N: TOPN over RAMP_P (the rising ramp) (R4).
*   TS high = sample: S1-S4 closed, S5, S6 open.
* Local driver (delays of its own gates, no ideal delay): d1 = TS through two slow inverters,
* d2 = d1 through two more (two slow inverters take about 1.4 ns at ss, 0.8 ns at ff; a logic gate
* about 0.1 ns).  Scratch run (the sampler alone, TS through 1 kohm with 1 ns edges, 0.2 pF on GP
* and GN; times from TS's half-supply crossing to each gate line's, and to 10 % of the supply for S5
* starting to close), ss 1.62 V 0 C and ff 1.98 V 85 C, with S1/S2 at 2 x 5/0.15 and 15/0.6 (not run
* again with the 12/0.55 PMOS halves, a lighter load on S12B):
* on TS falling S1's NMOS half is off at 0.41 ns and its PMOS half at 0.61 ns (S12B at 90 % of the
* supply at 0.81 ns), S3 at 1.81 ns, S5 starts to close at 3.18 ns (ss; 0.21, 0.34, 1.09, 1.89 ns
* at ff); on TS rising S5 is off at 0.27 ns, S3 closes at 1.83 ns, S1's NMOS half at 3.20 ns and
* its PMOS half at 3.38 ns (ss; 0.14, 1.04, 1.86, 1.96 ns at ff; S3's closing as measured with
* 5.5/0.15 and 6/0.35 halves: S3's driver does not carry S1's gates).
*   S1, S2 on  = TS AND d2   (off first on TS falling, the NMOS half before the PMOS half; on last
*                             on TS rising)
*   S3, S4 on  = d1          (off second; on second)
*   S5, S6 on  = NOR(TS, d2) (on last on TS falling; off first on TS rising)
* so S5/S6 are never on together with S3/S4 (top plates never shorted to VCM) nor with S1/S2.
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt sampler VDD VSS VIP VIN VCM RAMP_P RAMP_N TS TOPP TOPN GP GN

* --- sampling capacitors: cap_mim_m3_1, C = 2 fF/um2*(w+0.15)*(l+0.15) = 999 fF at nominal ---
* long and narrow (3.45 x 138.61, the same area as 22.2 x 22.2) so that the two sit side by side in
* a 10 um column with 1.62 um between them and the same neighbours each (layout/column.py)
xcp TOPP RAMP_N sky130_fd_pr__cap_mim_m3_1 w=3.45 l=138.61
xcn TOPN RAMP_P sky130_fd_pr__cap_mim_m3_1 w=3.45 l=138.61
* bottom-plate parasitic to the substrate (the kit model has none): estimate 20 fF a capacitor
cbp RAMP_N VSS 20f
cbn RAMP_P VSS 20f
* top-plate wiring from the capacitor to S1/S5 (estimate) and from S5 to the preamp gate (estimate)
cwtp TOPP VSS 5f
cwtn TOPN VSS 5f
cwgp GP VSS 3f
cwgn GN VSS 3f

* --- S1, S2: lvt nfet 2 x 5/0.15 and lvt pfet 12/0.55 (Ron <= 3 kohm over 0.55 to 1.3 V at ss),
* each half written as the fingers it is drawn as.  Three figures pull on the size:
*   Ron at ss 1.62 V 0 C peaks near VIP = 0.86 V, where both halves are weak: needs W/L;
*   hold leakage at ff 85 C: in hold the PMOS half's gate is at VDD and its source at VIP (up to
*     1.3 V); at 1.62 V it is off by only Vsg = -0.32 V, and 2 pA more into one top plate than into
*     the other is 0.1 LSB over the ramp phase.  The kit's lvt pfet leaks far more at short L and,
*     per finger, at narrow width: one wide finger, L no shorter than 0.55.  A wider NMOS half pulls
*     both plates down more, the low one (TOPN) most (-0.32 / -0.41 LSB with 2 x 8/0.15 against
*     -0.17 / -0.24 LSB with 2 x 5/0.15; switch bench, drawn, ff 1.62 V 85 C);
*   channel charge: the PMOS half opens last and conducts only above about 0.65 V at ss, so the
*     charge it leaves on its plate follows the input non-linearly: the sampled transfer bows
*     (review R20; docs/notes/sampling.md).  At a fixed Ron that charge goes as L^2: the PMOS is as
*     short as the hold droop allows.
* Scratch runs of S1 alone (earlier sizes): Ron = max over VIP 0.55 to 1.3 V at ss 1.62 V 0 C; leak
* = the PMOS half's channel current into TOPP at ff 1.62 V 85 C (TOPP 1.2677 V, VIP 1.3 V, gmin
* 1e-17); droop = the switch bench on the drawn column, ff 1.62 V 85 C; gain = held TOPP - TOPN per
* volt of input, the sampler alone with 5 kohm and 0.5 pF inputs, ff 1.62 V 0 C:
*   NMOS 2 x 2.75, PMOS 2 x 3/0.35: 3.07 kohm, 90 pA,  droop 5.8 LSB, gain 0.818 (drawn before)
*   NMOS 2 x 2.75, PMOS 2 x 8/0.5:  2.53 kohm, 2.8 pA, droop 0.150 LSB
*   NMOS 2 x 4,    PMOS 2 x 12/0.8: 2.67 kohm, 0.9 pA, droop 0.023 LSB, gain 0.864 (trim out of range)
*   NMOS 2 x 8,    PMOS 13/0.6:     2.56 kohm, 1.0 pA, droop 0.092 LSB, gain 0.840
*   NMOS 2 x 5,    PMOS 15/0.6:     2.56 kohm, 1.2 pA, droop 0.067 LSB, gain 0.840 (drawn now)
* PMOS half resized in the extracted column's netlist (wiring as drawn for 15/0.6; Ron: switch
* bench ss; droop: switch bench ff 1.62 V; bow: the sampling bench's xbow_lsb, schematic, ss / ff):
*   15/0.6   2.54 kohm, droop 0.067 LSB, bow 0.48 / 0.48 LSB
*   12.5/0.5 2.36 kohm, droop 0.132 LSB (missed), bow 0.25 / 0.35
*   12/0.5   2.44 kohm, droop 0.128 (missed);  11/0.5 2.61 kohm, droop 0.121 (missed)
*   14/0.55  2.44 kohm, droop 0.091;  13/0.55 2.58 kohm, droop 0.086, bow 0.34 / 0.37
*   12/0.55  2.75 kohm, droop 0.082, bow 0.34 / 0.34: this size (W*L 6.6 um2 against 9)
* (the bow carries about 0.03 LSB of the solver's tolerance, reltol 1e-4: two runs of one size)
xs1na VIP S12  TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1nb VIP S12  TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1p  VIP S12B TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.55 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2na VIN S12  TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2nb VIN S12  TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2p  VIN S12B TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.55 ad=3.48 as=3.48 pd=24.58 ps=24.58
* --- S3, S4: gates to VCM (a fixed 0.8 V; small).  NMOS alone: with a PMOS half, S5 holds GP at
* the top plate (up to 1.3 V) in hold while that PMOS (gate at VDD = 1.62 V) is off by only
* Vsg = -0.32 V and leaks about 60 pA at ff, 85 C: 3.09 LSB of droop over 51.3 us (switch bench at
* ff, 1.62 V, 85 C); an lvt NMOS with VDD on its gate passes 0.8 V at ss as well ---
xs3n GP   S34  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n GN   S34  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- S5, S6: top plates to the preamp gates (only the gates' small charge flows; small) ---
xs5n TOPP S56  GP   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p TOPP S56B GP   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n TOPN S56  GN   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p TOPN S56B GN   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- local driver ---
* slow inverters (L = 1 um) for the ordering delays
xq1n N1  TS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1p N1  TS  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n D1  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p D1  N1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq3n N2  D1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3p N2  D1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq4n D2  N2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq4p D2  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* S12X = NAND(TS, D2); S12 = NOT(S12X) drives the NMOS halves; S12B = NOT(S12) the PMOS halves, so
* that on TS falling the NMOS halves open one gate before the PMOS halves: the NMOS's channel charge
* leaves through the still-closed PMOS to the input, not into the top plate (docs/notes.md item 11)
xa1p S12X TS  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p S12X D2  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n S12X TS  NA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n NA   D2  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S12 drives the NMOS gates (4 x 5/0.15, about 35 fF) and the next inverter: 2/0.15 and 1/0.15,
* the sizes that drove S12 before (the NMOS halves open as quickly as they did)
xa3p S12  S12X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n S12  S12X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S12B drives the PMOS gates (2 x 12/0.55, about 0.12 pF): 2/0.15 and 1/0.15 (a 6 or 12 um pull-up
* left the bow as it was: sampling bench, schematic, ss; docs/notes/sampling.md)
xa4p S12B S12 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4n S12B S12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S34B = NOT(D1); S34 = NOT(S34B) (S34B now drives only that inverter)
xb1p S34B D1  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n S34B D1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2p S34  S34B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n S34  S34B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* S56 = NOR(TS, D2); S56B = NOT(S56)
xc1p NC   TS  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p S56  D2  NC  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1n S56  TS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc2n S56  D2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc3p S56B S56 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3n S56B S56 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends sampler
