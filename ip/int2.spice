* ============================================================================
* int2.spice                   second integrator with resonator feedback
* ============================================================================
* The bank is built like int1's from the same 6.44 um MIM unit of 86.9 fF,
* two units a code step, so the edge term tracks int1's. C2(code) is
* (103 + 2*code) units per side against int1's 102 + 2*code. With equal
* banks, int2 read 0.3 % (tt) to 2.3 % (ss_hot) faster than int1 at the
* calibrated code and 1.3 % slower at ff_cold, because int1's finite-gain
* error follows OTA1's bandwidth. The extra unit centres that spread.

* ----------------------------------------------------------------------------
* Bank units
* ----------------------------------------------------------------------------

.subckt int2_cap2 top bot
xu0 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu1 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
.ends int2_cap2

.subckt int2_cap8 top bot
xu0 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu1 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu2 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu3 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu4 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu5 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu6 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xu7 top bot sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
.ends int2_cap8

* ----------------------------------------------------------------------------
* C2 bank, one side
* ----------------------------------------------------------------------------
* Top plates face the summing node. Each switch sits on the output side, with
* 0.4 um of NMOS and 0.8 um of PMOS per unit (more in bits 0 and 1, where
* narrow-width effects weaken the device). Low-threshold devices are used
* because at 1.7 V and -40 C a standard gate is nearly off at VCM.

.subckt int2_bank VDD VSS top out b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5

* fixed part, 103 units
xf0  top out int2_cap8
xf1  top out int2_cap8
xf2  top out int2_cap8
xf3  top out int2_cap8
xf4  top out int2_cap8
xf5  top out int2_cap8
xf6  top out int2_cap8
xf7  top out int2_cap8
xf8  top out int2_cap8
xf9  top out int2_cap8
xf10 top out int2_cap8
xf11 top out int2_cap8
xf12 top out int2_cap2
xf13 top out int2_cap2
xf14 top out int2_cap2
xf15 top out sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44

* bit 0, 2 units
xc00 top m0 int2_cap2
xs0n m0  b0  out VSS sky130_fd_pr__nfet_01v8_lvt w=1.2   l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xs0p m0  bb0 out VDD sky130_fd_pr__pfet_01v8_lvt w=2.4   l=0.35 ad=0.696  as=0.696  pd=5.38  ps=5.38

* bit 1, 4 units
xc10 top m1 int2_cap2
xc11 top m1 int2_cap2
xs1n m1  b1  out VSS sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xs1p m1  bb1 out VDD sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 2, 8 units
xc20 top m2 int2_cap8
xs2n m2  b2  out VSS sky130_fd_pr__nfet_01v8_lvt w=3.2   l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
xs2p m2  bb2 out VDD sky130_fd_pr__pfet_01v8_lvt w=6.4   l=0.35 ad=1.856  as=1.856  pd=13.38 ps=13.38

* bit 3, 16 units
xc30 top m3 int2_cap8
xc31 top m3 int2_cap8
xs3n m3  b3  out VSS sky130_fd_pr__nfet_01v8_lvt w=6.4   l=0.15 ad=1.856  as=1.856  pd=13.38 ps=13.38
xs3p m3  bb3 out VDD sky130_fd_pr__pfet_01v8_lvt w=12.8  l=0.35 ad=3.712  as=3.712  pd=26.18 ps=26.18

* bit 4, 32 units
xc40 top m4 int2_cap8
xc41 top m4 int2_cap8
xc42 top m4 int2_cap8
xc43 top m4 int2_cap8
xs4n m4  b4  out VSS sky130_fd_pr__nfet_01v8_lvt w=12.8  l=0.15 ad=3.712  as=3.712  pd=26.18 ps=26.18
xs4p m4  bb4 out VDD sky130_fd_pr__pfet_01v8_lvt w=25.6  l=0.35 ad=7.424  as=7.424  pd=51.78 ps=51.78

* bit 5, 64 units
xc50 top m5 int2_cap8
xc51 top m5 int2_cap8
xc52 top m5 int2_cap8
xc53 top m5 int2_cap8
xc54 top m5 int2_cap8
xc55 top m5 int2_cap8
xc56 top m5 int2_cap8
xc57 top m5 int2_cap8
xs5n m5  b5  out VSS sky130_fd_pr__nfet_01v8_lvt w=25.6  l=0.15 ad=7.424  as=7.424  pd=51.78 ps=51.78
xs5p m5  bb5 out VDD sky130_fd_pr__pfet_01v8_lvt w=51.2  l=0.35 ad=14.848 as=14.848 pd=102.98 ps=102.98

* plate coupling outside the kit model, 4.6 fF a unit
* int1's drawn bank extracts this between the plates of every unit. C2 is
* not drawn yet and must track C1 under int1's code, so it carries the same.
cef  top out 474f
ce0  top m0  9.2f
ce1  top m1  18.4f
ce2  top m2  36.8f
ce3  top m3  73.6f
ce4  top m4  147.2f
ce5  top m5  294.4f

.ends int2_bank

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
* A folded-cascode stage drives a class-A output stage. One stage alone
* cannot reach 60 dB into the 0.69 MOhm resonator at this current. The CMFB
* senses at its own pins (sensep, sensen), so that a testbench can open every
* loop at the outputs.

.subckt int2_ota VDD VSS ib VCM inp inn outp outn sensep sensen

* bias diode and NMOS reference, 5 uA, gm/ID 8
xmbd   ib    ib    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmbn   nb    ib    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmnd   nb    nb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* NMOS cascode gate, 2 uA into 150 kOhm, 0.3 V across the bottom sinks
xmncp  nc    ib    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.6  l=1    ad=0.464 as=0.464 pd=3.78  ps=3.78
xmncd  nc    nc    ncs   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrnc   ncs   VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=150

* PMOS cascode gate, 2 uA from 175 kOhm, 0.35 V across the top sources
xrpc   VDD   pcs   VSS  sky130_fd_pr__res_high_po w=0.35 l=175
xmpcd  pc    pc    pcs   VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmpcn  pc    nb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18  ps=2.18

* input pair, 5.2 uA each, gm/ID 22, sets GBW with Cc
xmtail tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xminp  fp    inp   tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
xminn  fn    inn   tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58

* top sources, 7 uA, gm/ID 8
* The CMFB sets all of this current. With a fixed share, a low output in
* reset would starve the input pair and hold itself there.
xmtcp  fp    cmc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3.2  l=0.5  ad=0.928 as=0.928 pd=6.98  ps=6.98
xmtcn  fn    cmc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3.2  l=0.5  ad=0.928 as=0.928 pd=6.98  ps=6.98

* cascodes, 1.8 uA, gm/ID 12 (PMOS) and 16 (NMOS)
xmpkp  o1p   pc    fp    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmpkn  o1n   pc    fn    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmnkp  o1p   nc    bp    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnkn  o1n   nc    bn    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* bottom sinks, 1.8 uA, gm/ID 12
xmbp   bp    nb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18  ps=2.18
xmbnn  bn    nb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18  ps=2.18

* output stage, 16.6 uA, gm/ID 18, sets the second pole
* An NMOS input keeps o1p/o1n near 0.7 V, inside the cascode window at 1.7 V.
xmop   outp  o1p   VSS   VSS  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
xmon   outn  o1n   VSS   VSS  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58

* output loads, gm/ID 9
xmolp  outp  ib    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1    ad=4.176 as=4.176 pd=29.38 ps=29.38
xmoln  outn  ib    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1    ad=4.176 as=4.176 pd=29.38 ps=29.38

* Miller compensation, 0.47 pF
* Rz (10.9 kOhm) is about three times 1/gm of the output stage. Its zero sits
* near the crossover and offsets the pole that the on bank switches add.
xrzp   o1p   zp    VSS  sky130_fd_pr__res_high_po w=1.41 l=46
xrzn   o1n   zn    VSS  sky130_fd_pr__res_high_po w=1.41 l=46
xccp   zp    outp  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccn   zn    outn  sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* CMFB sense, 200 kOhm and 50 fF per side
xrsp   sensep cms  VSS  sky130_fd_pr__res_high_po w=0.35 l=200
xrsn   sensen cms  VSS  sky130_fd_pr__res_high_po w=0.35 l=200
xcsp   sensep cms  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn   sensen cms  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CMFB pair, 3.6 uA each
* A 1:2 mirror at twice the current of a 1:4 one doubles the pole at cmc
* and halves the loop gain. With 1:4 the CM margin fell to 51 degrees at
* slow-hot with RC low.
xmct   ct    nb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.2  l=1    ad=0.928 as=0.928 pd=6.98  ps=6.98
xmcs   cmc   cms   ct    VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcr   cmd   VCM   ct    VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* CMFB loads, cascoded diodes
* Each diode sits under a cascode from pc, so that it works at the same 0.3 V
* as the top sources it drives and the 1:2 ratio holds across corners.
xmcd   cmx   cmc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.6  l=0.5  ad=0.464 as=0.464 pd=3.78  ps=3.78
xmck   cmc   pc    cmx   VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcdd  cmy   cmd   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.6  l=0.5  ad=0.464 as=0.464 pd=3.78  ps=3.78
xmckd  cmd   pc    cmy   VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* wire
cw_o1p o1p   VSS  10f
cw_o1n o1n   VSS  10f
cw_cmc cmc   VSS  10f

.ends int2_ota

* ----------------------------------------------------------------------------
* Integrator core
* ----------------------------------------------------------------------------
* outp/outn are the OTA outputs and v2p/v2n everything they drive. int2 ties
* them together, and a stability testbench breaks the loop between them.

.subckt int2_core VDD VSS ib VCM v1p v1n outp outn v2p v2n sump sumn rst2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* control inverters
xirn   rst2b  rst2  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xirp   rst2b  rst2  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xi0n   tb0    TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi0p   tb0    TRIM0 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xi1n   tb1    TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi1p   tb1    TRIM1 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xi2n   tb2    TRIM2 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi2p   tb2    TRIM2 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xi3n   tb3    TRIM3 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi3p   tb3    TRIM3 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xi4n   tb4    TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi4p   tb4    TRIM4 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xi5n   tb5    TRIM5 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi5p   tb5    TRIM5 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* input resistors R2, 4 x 41.95 kOhm per side. int1 reads 4.9 % slower than
* int2 at 10 kHz (its summing node is loaded by Rin, the DAC and Rg against
* a 12 MHz OTA), and int2 takes int1's code, so R2 is 4.9 % above 160 kOhm
* to keep int2's time constant nominal at that code.
xr2p0  v1p   r2p1  VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2p1  r2p1  r2p2  VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2p2  r2p2  r2p3  VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2p3  r2p3  s2p   VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2n0  v1n   r2n1  VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2n1  r2n1  r2n2  VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2n2  r2n2  r2n3  VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9
xr2n3  r2n3  s2n   VSS  sky130_fd_pr__res_high_po w=1.41 l=180.9

* OTA
xota   VDD VSS ib VCM s2p s2n outp outn v2p v2n int2_ota

* C2 banks, s2p to v2n and s2n to v2p
xbkp   VDD VSS s2p v2n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tb0 tb1 tb2 tb3 tb4 tb5 int2_bank
xbkn   VDD VSS s2n v2p TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tb0 tb1 tb2 tb3 tb4 tb5 int2_bank

* Reset switches across C2. In calibration int1's output drives R2 into
* them, and the adder reads the v1*Ron/R2 they leave on v2 through its c2
* branch. At w=4 that was 1.2 % of v1 at ss_cold against 0.3 % at tt. The
* nfet, which carries most of the current at VCM, is 8 times wider (0.23 %
* at ss_cold). The pfet is only twice as wide, because a wider one cost 3
* degrees of reset-mode phase margin at ff_cold.
xrsnp  s2p   rst2  v2n  VSS  sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 ad=9.28   as=9.28   pd=64.58 ps=64.58
xrspp  s2p   rst2b v2n  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64   as=4.64   pd=32.58 ps=32.58
xrsnn  s2n   rst2  v2p  VSS  sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 ad=9.28   as=9.28   pd=64.58 ps=64.58
xrspn  s2n   rst2b v2p  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64   as=4.64   pd=32.58 ps=32.58

* resonator Rg, 6 x 89.5 kOhm per side, v2p to sumn and v2n to sump;
* (w0*Ts)^2 = 0.0058 with C1 = C2 = 14 pF
xrgp0  v2p   rgp1  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgp1  rgp1  rgp2  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgp2  rgp2  rgp3  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgp3  rgp3  rgp4  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgp4  rgp4  rgp5  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgp5  rgp5  sumn  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgn0  v2n   rgn1  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgn1  rgn1  rgn2  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgn2  rgn2  rgn3  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgn3  rgn3  rgn4  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgn4  rgn4  rgn5  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7
xrgn5  rgn5  sump  VSS  sky130_fd_pr__res_high_po w=1.41 l=387.7

* wire
cw_s2p s2p   VSS  20f
cw_s2n s2n   VSS  20f
cw_v2p v2p   VSS  40f
cw_v2n v2n   VSS  40f

.ends int2_core

* ----------------------------------------------------------------------------
* int2
* ----------------------------------------------------------------------------

.subckt int2 VDD VSS ib VCM v1p v1n v2p v2n sump sumn rst2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore  VDD VSS ib VCM v1p v1n v2p v2n v2p v2n sump sumn rst2
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 int2_core
.ends int2
