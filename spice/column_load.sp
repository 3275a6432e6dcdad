* column_load: the other 63 columns on the two ramp lines, lumped (a bench load, not a block of the IP)
* Ports: VDD VSS VIP VIN RAMP_P RAMP_N TS
* Each side: one cap_mim_m3_1 of 63 Cs whose bottom plate rides the ramp line as the 63 columns'
* capacitors do (the VIP side on RAMP_N, the VIN side on RAMP_P), its top plate sampling the same
* input as the measured column (a uniform scene, the worst case: review R5) through a 63-fold copy
* of the sampler's S1 on the same TS. VIP and VIN here come from their own accumulator models, 63
* in parallel (in the bench). The 63 top plates float while the ramps run.
.subckt column_load VDD VSS VIP VIN RAMP_P RAMP_N TS
* 63 x 1 pF: 2 fF/um2 * (w + 0.15) * (l + 0.15) = 63.0 pF at nominal
xcp TOPP RAMP_N sky130_fd_pr__cap_mim_m3_1 w=177.3 l=177.3
xcn TOPN RAMP_P sky130_fd_pr__cap_mim_m3_1 w=177.3 l=177.3
* bottom-plate parasitics, estimate 20 fF a column (the MIM model has none)
cbp RAMP_N VSS 1.26p
cbn RAMP_P VSS 1.26p
* top-plate parasitics (switch junctions, wiring), estimate 15 fF a column; the preamp gates, which
* join the top plates only after the sample, are left out here (they add about 40 fF a column in
* series with Cs while the ramps run)
ctp TOPP VSS 0.95p
ctn TOPN VSS 0.95p
* S1, S2 x 63: lvt nfet 2 x 5/0.15 and lvt pfet 12/0.55, the sampler's S1, S2 (spice/sampler.sp).
* Their size and timing set what the 63 switches inject into their top plates as TS falls, and so
* the kick on the ramp lines that the measured column samples at the same instant: every column's
* S1 opens together in the macro, so the lumped ones must open when the measured one does.
xs1na VIP S12  TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=63 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1nb VIP S12  TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=63 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1p  VIP S12B TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.55 m=63 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2na VIN S12  TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=63 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2nb VIN S12  TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=63 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2p  VIN S12B TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.55 m=63 ad=3.48 as=3.48 pd=24.58 ps=24.58
* driver: the sampler's own S1 driver, 63 copies of each device (m = 63 on kit devices): TS through
* four slow inverters to D2, S12X = NAND(TS, D2), S12 = NOT(S12X) on the NMOS halves, S12B = NOT(S12)
* on the PMOS halves (the NMOS halves open first), so that the lumped switches open and close when
* the measured column's do, and TS carries the gate load of 63 more columns.
* (The former stand-in, a fast two-inverter driver and 3/0.15 NMOS switches, opened the lumped
* switches before the measured one: the column's gain change from 1.62 to 1.98 V on the buffered
* lines read -0.46 % against -0.41 % with this copy, tt, 0 C; docs/crossings.md.)
xq1n N1  TS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1p N1  TS  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n D1  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p D1  N1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq3n N2  D1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3p N2  D1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq4n D2  N2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq4p D2  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1p S12X TS  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p S12X D2  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n S12X TS  NA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n NA   D2  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3p S12  S12X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=63 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n S12  S12X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4p S12B S12 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=63 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4n S12B S12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column_load
