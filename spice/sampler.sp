* sampler: input sampling switches, gate-hold switches and the two MIM capacitors (skydualramp column)
* Ports: VDD VSS VIP VIN VCM RAMP_P RAMP_N TS TOPP TOPN GP GN
*   S1 VIP-TOPP, S2 VIN-TOPN, S5 TOPP-GP, S6 TOPN-GN: lvt transmission gates (R7); S3 GP-VCM and
*   S4 GN-VCM: lvt NMOS alone (they pass only VCM = 0.8 V).
*   C_P: TOPP over RAMP_N (the falling ramp); C_N: TOPN over RAMP_P (the rising ramp) (R4).
*   TS high = sample: S1-S4 closed, S5, S6 open.
* Local driver (delays of its own gates, no ideal delay): d1 = TS through two slow inverters,
* d2 = d1 through two more (two slow inverters take about 1.4 ns at ss, 0.8 ns at ff; a logic gate
* about 0.1 ns).  Scratch run (TS through 1 kohm, ss and ff): on TS falling S1 is off at 0.4 ns,
* S3 at 1.7 ns, S5 starts to close at 3.1 ns (ss; 0.3, 1.0, 1.8 ns at ff); on TS rising S5 is off at
* 0.3 ns, S3 closes at 1.6 ns, S1 at 3.0 ns (ss; 0.2, 0.9, 1.8 ns at ff).
*   S1, S2 on  = TS AND d2   (off first on TS falling; on last on TS rising)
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

* --- S1, S2: lvt nfet 5.5/0.15 and lvt pfet 6/0.35 (Ron <= 3 kohm over 0.55 to 1.3 V at ss) ---
xs1n VIP  S12  TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
xs1p VIP  S12B TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n VIN  S12  TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
xs2p VIN  S12B TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
* S12B = NAND(TS, D2); S12 = NOT(S12B)
xa1p S12B TS  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p S12B D2  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n S12B TS  NA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n NA   D2  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3p S12  S12B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n S12  S12B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
