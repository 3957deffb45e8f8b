* ============================================================================
* comparator.spice            auto-zeroed quantizer comparator
* ============================================================================

.subckt comparator VDD VSS ib yp yn tp tn p1e p1 p1b p2e p2 p2b lat ret q qb

* ----------------------------------------------------------------------------
* Input sampling
* ----------------------------------------------------------------------------
* The input switches run on p1 and p2, two inverters after the auto-zero
* (p1e) and hold (p2e) phases, so they open after those switches and their
* charge is never stored.

* tap switches
xstpn  tp   p1   ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xstpp  tp   p1b  ap    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xstnn  tn   p1   an    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xstnp  tn   p1b  an    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58

* adder switches
xsypn  yp   p2   ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsypp  yp   p2b  ap    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsynn  yn   p2   an    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsynp  yn   p2b  an    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58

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
xazp   gp    p1e dp    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xazn   gn    p1e dn    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* output hold for the latch
* The latch sees the preamplifier through these switches only in phi2, so the
* input switch charge at the end of phi2 never reaches it, and the auto-zero
* in phi1 may start while the latch resolves. The strobe (p2b in the
* quantizer) rises one inverter after they open and falls one inverter after
* they close, and the preamplifier settles the reset kick out in phi2.
xhp    dp    p2e hp    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xhn    dn    p2e hn    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xchp   hp    VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xchn   hn    VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* The inner nodes xp and xn have no reset switches of their own and precharge
* through the cross-coupled nfets to about VDD less a threshold. Their
* smaller swing kicks the hold capacitors less, and with the inputs at only
* about 0.6 V the latch resolved about 1 ns sooner.
xlt    foot  lat VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xlip   xp    hp  foot  VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlin   xn    hn  foot  VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlnp   sp    sn  xp    VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlnn   sn    sp  xn    VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlpp   sp    sn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlpn   sn    sp  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xrsp   sp    lat VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrsn   sn    lat VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Retiming latch
* ----------------------------------------------------------------------------
* The StrongARM settles 1.5 to 6 ns after the strobe, later the closer the
* input is to its threshold. That spread moved the DAC edges by 0.36 ns rms
* and set an in-band floor near 78 dB, so the outputs change only when ret
* rises, a few nanoseconds after the strobe, when every comparator has
* settled. ret falls before the strobe does, so the latch never sees the
* StrongARM reset.

* set stacks, each StrongARM output at the bottom
* With ret at the top, ret only joins the inner node to q or qb. A StrongARM
* output that falls while ret is low kicks a node that the reset has just
* tied to VSS, to about -0.1 V. With the outputs at the top, their gates
* faced a node that ret swung rail to rail, and that kick decided the
* StrongARM.
xsqn   qb    ret   dqb   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsqo   dqb   sp    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsbn   q     ret   dq    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsbo   dq    sn    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* cross-coupled drivers for the DAC, the adder and the logic, held until the
* next ret; each set stack is about twice as strong as the pfet it overrides
xoqn   q     qb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xoqp   q     qb    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xobn   qb    q     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xobp   qb    q     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends comparator
