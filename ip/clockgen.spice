* ============================================================================
* clockgen.spice               non-overlapping phases and strobes from CLK
* ============================================================================
* phi1 is CLK low and phi2 CLK high. Each phase waits for the other to fall,
* so they never overlap. The early copies (p1e, p2e) end two inverter delays
* ahead, for bottom-plate sampling in the adder. The comparators run their
* auto-zero on p1e and their hold on p2e, their input switches on p1 and p2,
* and their strobe on p2b, which rises one inverter after the hold opens.

.subckt clockgen VDD VSS clk p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck

* ----------------------------------------------------------------------------
* Input inverter and logic clock
* ----------------------------------------------------------------------------

xmi1n   ckn    clk    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1p   ckn    clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmk1n   lck    ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmk1p   lck    ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Non-overlap core
* ----------------------------------------------------------------------------
* Each NAND is the first stage of its phase driver and waits for the other
* phase's p1b or p2b. The phase input's nfet is long (l=1), so a phase starts
* about 2.2 ns after the other ends at tt, loaded, against 1.4 ns with
* l=0.15. With the shorter gap the whole-circuit sine run carried a third
* harmonic near -72 dBc, which a gap of 2.0 ns removed. The NANDs drive the
* w=3 stage directly.
* The clock input sits at the bottom of each nfet stack: it turns off first,
* while the phase input still joins the inner node to the rising output, so
* that node is never left floating at VSS when a gate beside it falls.

xnana   p1eb   p2b    na_s   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xnanb   na_s   ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnapa   p1eb   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnapb   p1eb   p2b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbna   p2eb   p1b    nb_s   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbnb   nb_s   clk    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpa   p2eb   clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpb   p2eb   p1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* phi1 drivers
* ----------------------------------------------------------------------------

xma2n   p1e    p1eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma2p   p1e    p1eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xma3n   p1b    p1e    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma3p   p1b    p1e    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xma4n   p1     p1b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma4p   p1     p1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* phi2 drivers
* ----------------------------------------------------------------------------

xmb2n   p2e    p2eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb2p   p2e    p2eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmb3n   p2b    p2e    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb3p   p2b    p2e    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmb4n   p2     p2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb4p   p2     p2b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* Retiming strobe
* ----------------------------------------------------------------------------
* ret is p1 and a late copy of p1. It rises when the long nfet has pulled rdb
* down, about 3.3 ns after the strobe at ff_cold and 5.9 ns at ss_cold (the
* quantizer ramp), and falls with p1b, three stages before the strobe falls. The NOR
* follows the rdb ramp smoothly, which keeps ret in the same place from cycle
* to cycle. An inverter that squared rdb up snapped wherever the time step
* fell and moved ret by up to 0.5 ns.

* long nfet and the gate of xcrd set the delay
* xcrd holds 90 fF between 0.9 and 1.8 V. Its oxide tracks the long nfet's,
* so ret keeps its place over the corners. Near VSS it is depleted, and the
* fall of p1 kicks rdb about 0.17 V below VSS.
xrd1n   rdb    p1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42
xrd1p   rdb    p1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcrd    VSS    rdb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3.4 l=3.4 ad=0.986 as=0.986 pd=7.38 ps=7.38

* p1b turns off first, so it sits at the top of the pfet stack and the inner
* node follows ret down rather than floating at VDD; the wide p1b nfet pulls
* fourteen set-stack gates down well ahead of the strobe
xrtna   ret    p1b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrtnb   ret    rdb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtpa   rt_s   p1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtpb   ret    rdb    rt_s   VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_p1   p1   VSS 60f
cw_p1b  p1b  VSS 60f
cw_p1e  p1e  VSS 40f
cw_p1eb p1eb VSS 40f
cw_p2   p2   VSS 60f
cw_p2b  p2b  VSS 60f
cw_p2e  p2e  VSS 40f
cw_p2eb p2eb VSS 40f
cw_ret  ret  VSS 40f

.ends clockgen
