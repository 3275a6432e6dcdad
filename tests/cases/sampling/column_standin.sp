* A stand-in for the column in the sampling bench's tests (self-made test input, not a product
* block): ideal switches and linear capacitors, so that the bench's figures have a known answer.
* Ports as spice/column.sp; the top plates are the nets topp and topn, as in the column.
*   S1/S2: ideal switches (100 ohm) from VIP/VIN, through the sampled-input map below, closed
*          while TS is above half the 1.8 V supply: no channel charge, no tracking memory.
*   The map: each side samples VCM + G*u + C3*u^3 with u = V(VIP or VIN) - VCM, so the held
*          difference is h = G*vk + C3*vk^3/4 (G and C3 set by .param below).
*   S5/S6 join the top plates to GP/GN (0.2 pF each, linear) once a 5 ns RC copy of TS has fallen
*          under 0.3 V (about 9 ns after TS falls); S3/S4 hold GP/GN at VCM while that copy is above
*          1.2 V.  With linear capacitors the crossing's ramp differential equals h, and the
*          compare phase's attenuation is a = 1 pF/(1 pF + 0.2 pF) = 0.8333.
.param sg = 0.98
.param sc3 = 0
.subckt column VDD VSS IB VCM VIP VIN RAMP_P RAMP_N TS CLK RST COMP
.model swi sw(vt=0.9 vh=0.01 ron=100 roff=1e13)
.model swl sw(vt=0.3 vh=0.01 ron=100 roff=1e13)
.model swh sw(vt=1.2 vh=0.01 ron=100 roff=1e13)
bmp vipm VSS v = v(VCM) + sg*(v(VIP) - v(VCM)) + sc3*(v(VIP) - v(VCM))^3
bmn vinm VSS v = v(VCM) + sg*(v(VIN) - v(VCM)) + sc3*(v(VIN) - v(VCM))^3
s1 vipm topp TS VSS swi
s2 vinm topn TS VSS swi
cp topp RAMP_N 1p
cn topn RAMP_P 1p
rdl TS tsd 10k
cdl tsd VSS 0.5p
* S5/S6 close when tsd falls under 0.3 V (the switch is on while its control is below vt: swapped nodes)
bnd tsdn VSS v = 1.8 - v(tsd)
s5 topp gp tsdn VSS swli
s6 topn gn tsdn VSS swli
.model swli sw(vt=1.5 vh=0.01 ron=100 roff=1e13)
s3 gp VCM tsd VSS swh
s4 gn VCM tsd VSS swh
cgp gp VSS 0.2p
cgn gn VSS 0.2p
rcomp COMP VSS 1meg
.ends column
