* ============================================================================
* int1.spice                   first integrator, active-RC with trimmed C1
* ============================================================================

.subckt int1 VDD VSS ib VCM VINP VINN sump sumn v1p v1n cal rst1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* The OTA outputs of the core are pins of their own, tied to v1p and v1n here,
* so that a testbench can open both feedback loops at that point.
xcore VDD VSS ib VCM VINP VINN sump sumn v1p v1n v1p v1n cal rst1
+     TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 int1_core

.ends int1

.subckt int1_core VDD VSS ib VCM VINP VINN sump sumn op on v1p v1n cal rst1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* ----------------------------------------------------------------------------
* Control inversion
* ----------------------------------------------------------------------------

xical1  calb   cal    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xical2  calb   cal    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xirst1  rst1b  rst1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xirst2  rst1b  rst1   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xitr0a  trb0   TRIM0  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xitr0b  trb0   TRIM0  VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xitr1a  trb1   TRIM1  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xitr1b  trb1   TRIM1  VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xitr2a  trb2   TRIM2  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xitr2b  trb2   TRIM2  VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xitr3a  trb3   TRIM3  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xitr3b  trb3   TRIM3  VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xitr4a  trb4   TRIM4  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xitr4b  trb4   TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xitr5a  trb5   TRIM5  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xitr5b  trb5   TRIM5  VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ----------------------------------------------------------------------------
* Input resistors and calibration gates
* ----------------------------------------------------------------------------
* 38.0 kOhm in four kit pieces, so that the substrate load is spread
xrinp0  VINP   rip1   VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinp1  rip1   rip2   VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinp2  rip2   rip3   VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinp3  rip3   rip    VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinn0  VINN   rin1   VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinn1  rin1   rin2   VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinn2  rin2   rin3   VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4
xrinn3  rin3   rin    VSS  sky130_fd_pr__res_high_po w=5.73 l=166.4

* series gates at the virtual ground, about 60 Ohm at tt, 0.16 % of Rin
xgspn   rip    calb   sump   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40    l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
xgspp   rip    cal    sump   VDD  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 ad=11.6   as=11.6   pd=80.58  ps=80.58
xgsnn   rin    calb   sumn   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40    l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
xgsnp   rin    cal    sumn   VDD  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 ad=11.6   as=11.6   pd=80.58  ps=80.58

* parking gates hold the inner ends at VCM during calibration
xgkpn   rip    cal    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgkpp   rip    calb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xgknn   rin    cal    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgknp   rin    calb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* nb carries the 5 uA of ib, and the nfet sources below are whole numbers of
* its w=4 l=1 unit
xpd     ib     ib     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xpm     nb     ib     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnd     nb     nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* input pair, 25 uA each in weak inversion, gm/ID about 22; long for 1/f noise
* and offset, lvt for headroom above the tail at ss_cold
xm1     ap     sump   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=160   l=2    ad=46.4   as=46.4   pd=320.58 ps=320.58
xm2     an     sumn   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=160   l=2    ad=46.4   as=46.4   pd=320.58 ps=320.58

* tail, 50 uA
xtail   tail   nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=40    l=1    ad=11.6   as=11.6   pd=80.58  ps=80.58

* loads, 2.5 times the CMFB diode, strong inversion for low noise
xm3     ap     cmc    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=20    l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58
xm4     an     cmc    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=20    l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58

* Small sinks keep ap and an from floating when the pair is cut off. Without
* them, reset at ss_cold has a second operating point with v1 near VSS,
* where load leakage holds ap high.
xskp    ap     nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
xskn    an     nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* sense, 250 kOhm and 0.2 pF from each output
xrsp    v1p    cmx    VSS  sky130_fd_pr__res_high_po w=0.69 l=500
xrsn    v1n    cmx    VSS  sky130_fd_pr__res_high_po w=0.69 l=500
xcsp    v1p    cmx         sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn    v1n    cmx         sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* error pair, 10 uA each, gm/ID about 20
xma     cmc    cmx    ctail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58
xmb     cmd    VCM    ctail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58
xct     ctail  nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58

* diodes; cmc sets the first-stage loads, cmd only balances the pair
xpa     cmc    cmc    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
xpb     cmd    cmd    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* about 60 uA each, gm/ID about 10
xm5p    op     ap     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=90    l=1    ad=26.1   as=26.1   pd=180.58 ps=180.58
xm5n    on     an     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=90    l=1    ad=26.1   as=26.1   pd=180.58 ps=180.58
xm7p    op     nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=44    l=1    ad=12.76  as=12.76  pd=88.58  ps=88.58
xm7n    on     nb     VSS    VSS  sky130_fd_pr__nfet_01v8      w=44    l=1    ad=12.76  as=12.76  pd=88.58  ps=88.58

* Miller capacitors with nulling resistors, zero moved into the left half plane
xrzp    ap     zp     VSS  sky130_fd_pr__res_high_po w=0.69 l=6
xrzn    an     zn     VSS  sky130_fd_pr__res_high_po w=0.69 l=6
xccp    zp     op          sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xccn    zn     on          sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* ----------------------------------------------------------------------------
* Feedback capacitor banks
* ----------------------------------------------------------------------------
* C1 = 102 + 2*code units of 86.9 fF, 8.9 to 19.8 pF. Rin*C1 spreads by 1.9
* over the corners, so the fixed part is low enough that ss_hot calibrates
* near code 5 and ff_cold near code 57. The units sit with their top plate on
* the summing node; each bit's switch is on the output side, away from the
* virtual ground.
xcfp    sump   v1n    int1_c102
xcbp0   sump   bp0    int1_c2
xcbp1   sump   bp1    int1_c4
xcbp2   sump   bp2    int1_c8
xcbp3   sump   bp3    int1_c16
xcbp4   sump   bp4    int1_c32
xcbp5   sump   bp5    int1_c64
xcfn    sumn   v1p    int1_c102
xcbn0   sumn   bn0    int1_c2
xcbn1   sumn   bn1    int1_c4
xcbn2   sumn   bn2    int1_c8
xcbn3   sumn   bn3    int1_c16
xcbn4   sumn   bn4    int1_c32
xcbn5   sumn   bn5    int1_c64

* bit switches, width doubling with the bit
xsbp0n  bp0    TRIM0  v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xsbp0p  bp0    trb0   v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsbp1n  bp1    TRIM1  v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsbp1p  bp1    trb1   v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsbp2n  bp2    TRIM2  v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsbp2p  bp2    trb2   v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsbp3n  bp3    TRIM3  v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsbp3p  bp3    trb3   v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xsbp4n  bp4    TRIM4  v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xsbp4p  bp4    trb4   v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xsbp5n  bp5    TRIM5  v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xsbp5p  bp5    trb5   v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58
xsbn0n  bn0    TRIM0  v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xsbn0p  bn0    trb0   v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsbn1n  bn1    TRIM1  v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsbn1p  bn1    trb1   v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsbn2n  bn2    TRIM2  v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsbn2p  bn2    trb2   v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsbn3n  bn3    TRIM3  v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsbn3p  bn3    trb3   v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xsbn4n  bn4    TRIM4  v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xsbn4p  bn4    trb4   v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xsbn5n  bn5    TRIM5  v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xsbn5p  bn5    trb5   v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58

* Reset across each bank. In calibration the forced DAC current flows through
* these switches, and the voltage it leaves on C1 when they open counts as RC
* error. At w=4 that was 19 mV at ss_cold against 5 mV at tt (2.9 % and 0.8 %
* of a trial's swing), so they are 8 times wider (2 mV at ss_cold).
xsrpn   sump   rst1   v1n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58
xsrpp   sump   rst1b  v1n    VDD  sky130_fd_pr__pfet_01v8_lvt  w=64    l=0.35 ad=18.56  as=18.56  pd=128.58 ps=128.58
xsrnn   sumn   rst1   v1p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58
xsrnp   sumn   rst1b  v1p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=64    l=0.35 ad=18.56  as=18.56  pd=128.58 ps=128.58

.ends int1_core

* ----------------------------------------------------------------------------
* Capacitor unit and its binary groups
* ----------------------------------------------------------------------------
* The unit is 6.44 um square for 86.9 fF, half a trim step, so that the bank
* follows 102 + 2*code units exactly.

.subckt int1_cu top bot
xc     top    bot    sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
.ends int1_cu

.subckt int1_c2 top bot
xa     top    bot    int1_cu
xb     top    bot    int1_cu
.ends int1_c2

.subckt int1_c4 top bot
xa     top    bot    int1_c2
xb     top    bot    int1_c2
.ends int1_c4

.subckt int1_c8 top bot
xa     top    bot    int1_c4
xb     top    bot    int1_c4
.ends int1_c8

.subckt int1_c16 top bot
xa     top    bot    int1_c8
xb     top    bot    int1_c8
.ends int1_c16

.subckt int1_c32 top bot
xa     top    bot    int1_c16
xb     top    bot    int1_c16
.ends int1_c32

.subckt int1_c64 top bot
xa     top    bot    int1_c32
xb     top    bot    int1_c32
.ends int1_c64

.subckt int1_c102 top bot
xa     top    bot    int1_c64
xb     top    bot    int1_c32
xc     top    bot    int1_c4
xd     top    bot    int1_c2
.ends int1_c102
