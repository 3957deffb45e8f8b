* ============================================================================
* clockgen.spice               non-overlapping phases and strobe from CLK
* ============================================================================
* phi1 is CLK low and phi2 CLK high. Each phase waits for the other's late
* copy to fall, so they never overlap. The early copies (p1e, p2e) end two
* inverter delays ahead, for bottom-plate sampling. p1d starts about 20 ns
* after p1, so a comparator holds its preamplifier output while its latch
* resolves.

.subckt clockgen VDD VSS clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb lat lck ret

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

xmi1n   ckn    clk    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1p   ckn    clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmi2n   ckp    ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2p   ckp    ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Non-overlap core
* ----------------------------------------------------------------------------

xnana   a      ckp    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnanb   a      fb2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnapa   na_s   ckp    VDD    VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnapb   a      fb2    na_s   VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnbna   b      ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbnb   b      fb1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbpa   nb_s   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnbpb   b      fb1    nb_s   VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* feedback delay, about 0.4 ns each, widens the gap between phases
xmd1n   fb1x   p1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd1p   fb1x   p1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd2n   fb1    fb1x   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2p   fb1    fb1x   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd3n   fb2x   p2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd3p   fb2x   p2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd4n   fb2    fb2x   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd4p   fb2    fb2x   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* phi1 drivers
* ----------------------------------------------------------------------------

xma1n   p1eb   a      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1p   p1eb   a      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2n   p1e    p1eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma2p   p1e    p1eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xma3n   p1b    p1e    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma3p   p1b    p1e    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xma4n   p1     p1b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma4p   p1     p1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* phi2 drivers
* ----------------------------------------------------------------------------

xmb1n   p2eb   b      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1p   p2eb   b      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2n   p2e    p2eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb2p   p2e    p2eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmb3n   p2b    p2e    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb3p   p2b    p2e    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmb4n   p2     p2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb4p   p2     p2b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* Late phi1 for the comparators
* ----------------------------------------------------------------------------
* 150 kOhm and 0.2 pF cross the inverter threshold about 20 ns after p1
* rises; the kit's RC spread moves that by about a quarter.

xrd     p1     rcd    VSS  sky130_fd_pr__res_high_po w=0.69 l=300
xcd     rcd    VSS         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xmc1n   rcdb   rcd    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc1p   rcdb   rcd    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc2n   p1r    rcdb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2p   p1r    rcdb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncna   p1dx   p1     nc_s   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncnb   nc_s   p1r    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncpa   p1dx   p1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncpb   p1dx   p1r    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc3n   p1dy   p1dx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3p   p1dy   p1dx   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4n   p1db   p1dy   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4p   p1db   p1dy   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5n   p1d    p1db   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5p   p1d    p1db   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Strobe and logic clock
* ----------------------------------------------------------------------------

xml1n   latb   ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1p   latb   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2n   lat    latb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xml2p   lat    latb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmk1n   lckb   ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk1p   lckb   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmk2n   lckx   lckb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2p   lckx   lckb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmk3n   lck    lckx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmk3p   lck    lckx   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Retiming strobe
* ----------------------------------------------------------------------------
* lat delayed by a few nanoseconds, past the comparators' settling, with every
* stage a full-swing edge. A slow RC ramp crossing a threshold would move the
* edge with the simulator's time step.
xrt1n   rt1    lat    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt1p   rt1    lat    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrt2n   rt2    rt1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2p   rt2    rt1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrt3n   rt3    rt2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt3p   rt3    rt2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrt4n   rt4    rt3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt4p   rt4    rt3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrt5n   rt5    rt4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt5p   rt5    rt4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrt6n   ret    rt5    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt6p   ret    rt5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
crt1    rt1    VSS    40f
crt2    rt2    VSS    40f
crt3    rt3    VSS    40f
crt4    rt4    VSS    40f
crt5    rt5    VSS    40f

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_p1  p1  VSS 60f
cw_p1b p1b VSS 60f
cw_p1e p1e VSS 40f
cw_p1eb p1eb VSS 40f
cw_p2  p2  VSS 60f
cw_p2b p2b VSS 60f
cw_p2e p2e VSS 40f
cw_p2eb p2eb VSS 40f
cw_p1d p1d VSS 40f
cw_p1db p1db VSS 40f
cw_lat lat VSS 40f
cw_ret ret VSS 40f

.ends clockgen
