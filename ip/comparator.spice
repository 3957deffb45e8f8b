* ============================================================================
* comparator.spice            auto-zeroed quantizer comparator
* ============================================================================

.subckt comparator VDD VSS ib yp yn tp tn p1d p1db p2 p2b lat ret q qb

* ----------------------------------------------------------------------------
* Input sampling
* ----------------------------------------------------------------------------
* local phases
* The input switches open one gate delay after the auto-zero and hold switches,
* so that their charge is never stored.
xip1n  p1dl  p1db VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xip1p  p1dl  p1db VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xib1n  p1dbl p1d  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xib1p  p1dbl p1d  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xip2n  p2l   p2b  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xip2p  p2l   p2b  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xib2n  p2bl  p2   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xib2p  p2bl  p2   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* tap switches
xstpn  tp   p1dl ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xstpp  tp   p1dbl ap    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xstnn  tn   p1dl an    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xstnp  tn   p1dbl an    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58

* adder switches
xsypn  yp   p2l  ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsypp  yp   p2bl ap    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsynn  yn   p2l  an    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsynp  yn   p2bl an    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58

* input capacitors
xcp    ap  gp  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn    an  gn  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* ----------------------------------------------------------------------------
* Bias and preamplifier
* ----------------------------------------------------------------------------
* bias diode and tail, gm/ID about 8
xbias  ib    ib  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
xtail  tail  ib  VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58

* input pair, weak inversion, gm/ID about 22
xinp   dp    gp  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xinn   dn    gn  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58

* diode loads with cross-coupled pair at 0.8 of their width for a gain near 10
xldp   dp    dp  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xldn   dn    dn  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xlxp   dp    dn  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.6  l=1    ad=0.464  as=0.464  pd=3.78  ps=3.78
xlxn   dn    dp  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.6  l=1    ad=0.464  as=0.464  pd=3.78  ps=3.78

* auto-zero switches
xazp   gp    p1d dp    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xazn   gn    p1d dn    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* output hold for the latch
* The latch sees the preamplifier through these switches only in phi2, so the
* input switch charge at the end of phi2 and the latch reset kick never reach it.
xhp    dp    p2  hp    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xhn    dn    p2  hn    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xchp   hp    VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xchn   hn    VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
xlt    foot  lat VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xlip   xp    hp  foot  VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlin   xn    hn  foot  VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlnp   sp    sn  xp    VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlnn   sn    sp  xn    VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlpp   sp    sn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlpn   sn    sp  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xrsp   sp    lat VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrsn   sn    lat VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrxp   xp    lat VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrxn   xn    lat VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
* The latch inputs drive the bottom of each stack, so that both present the
* same gate load whatever the stored state, to avoid hysteresis.
xqp1   sq    sn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp2   sq    sqb VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1   mq    sn  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2   sq    sqb mq    VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1   sqb   sp  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2   sqb   sq  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1   mqb   sp  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2   sqb   sq  mqb   VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Retiming latch
* ----------------------------------------------------------------------------
* The set-reset latch settles 1.4 to 3 ns after the strobe, later the closer
* the input is to its threshold. That spread moved the DAC edges by 0.36 ns
* rms and set an in-band floor near 78 dB, so the outputs change only when
* ret rises, a few nanoseconds after the strobe, when every comparator has
* settled.
xirn   retb  ret  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xirp   retb  ret  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xiln   retl  retb VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xilp   retl  retb VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrap   sq    retl  m     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrbp   sq    retb  m     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xran   sqb   retl  mb    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrbn   sqb   retb  mb    VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* weak keeper, so the state holds until the next strobe
xkpn   m     mb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpp   m     mb    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xknn   mb    m     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xknp   mb    m     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* output drivers for the DAC, the adder and the logic
xoqn   q     mb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xoqp   q     mb    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xobn   qb    m     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xobp   qb    m     VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends comparator
