* ============================================================================
* clockgen.spice               non-overlapping phases and strobe from CLK
* ============================================================================
* phi1 is CLK low and phi2 CLK high. Each phase waits for the other's late
* copy to fall, so they never overlap. The early copies (p1e, p2e) end two
* inverter delays ahead, for bottom-plate sampling. p1d starts about 20 ns
* after p1, so a comparator holds its preamplifier output while its latch
* resolves.

.subckt clockgen VDD VSS clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb lat lck

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

xmi1n   ckn    clk    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmi1p   ckn    clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmi2n   ckp    ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmi2p   ckp    ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487p as=0.487p pd=3.94u ps=3.94u

* ----------------------------------------------------------------------------
* Non-overlap core
* ----------------------------------------------------------------------------

xnana   a      ckp    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xnanb   a      fb2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xnapa   na_s   ckp    VDD    VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974p as=0.974p pd=7.3u ps=7.3u
xnapb   a      fb2    na_s   VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974p as=0.974p pd=7.3u ps=7.3u
xnbna   b      ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xnbnb   b      fb1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xnbpa   nb_s   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974p as=0.974p pd=7.3u ps=7.3u
xnbpb   b      fb1    nb_s   VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974p as=0.974p pd=7.3u ps=7.3u

* feedback delay, about 0.4 ns each, widens the gap between phases
xmd1n   fb1x   p1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmd1p   fb1x   p1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmd2n   fb1    fb1x   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmd2p   fb1    fb1x   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmd3n   fb2x   p2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmd3p   fb2x   p2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmd4n   fb2    fb2x   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmd4p   fb2    fb2x   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244p as=0.244p pd=2.26u ps=2.26u

* ----------------------------------------------------------------------------
* phi1 drivers
* ----------------------------------------------------------------------------

xma1n   p1eb   a      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xma1p   p1eb   a      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xma2n   p1e    p1eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xma2p   p1e    p1eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u
xma3n   p1b    p1e    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xma3p   p1b    p1e    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u
xma4n   p1     p1b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xma4p   p1     p1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u

* ----------------------------------------------------------------------------
* phi2 drivers
* ----------------------------------------------------------------------------

xmb1n   p2eb   b      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmb1p   p2eb   b      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmb2n   p2e    p2eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmb2p   p2e    p2eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u
xmb3n   p2b    p2e    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmb3p   p2b    p2e    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u
xmb4n   p2     p2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmb4p   p2     p2b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u

* ----------------------------------------------------------------------------
* Late phi1 for the comparators
* ----------------------------------------------------------------------------
* 150 kOhm and 0.2 pF cross the inverter threshold about 20 ns after p1
* rises; the kit's RC spread moves that by about a quarter.

xrd     p1     rcd    VSS  sky130_fd_pr__res_high_po w=0.69 l=300
xcd     rcd    VSS         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xmc1n   rcdb   rcd    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmc1p   rcdb   rcd    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmc2n   p1r    rcdb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmc2p   p1r    rcdb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xncna   p1dx   p1     nc_s   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xncnb   nc_s   p1r    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xncpa   p1dx   p1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xncpb   p1dx   p1r    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmc3n   p1dy   p1dx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmc3p   p1dy   p1dx   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmc4n   p1db   p1dy   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmc4p   p1db   p1dy   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmc5n   p1d    p1db   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmc5p   p1d    p1db   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* ----------------------------------------------------------------------------
* Strobe and logic clock
* ----------------------------------------------------------------------------

xml1n   latb   ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xml1p   latb   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xml2n   lat    latb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xml2p   lat    latb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74p as=1.74p pd=12.6u ps=12.6u
xmk1n   lckb   ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmk1p   lckb   ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmk2n   lckx   lckb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmk2p   lckx   lckb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmk3n   lck    lckx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmk3p   lck    lckx   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487p as=0.487p pd=3.94u ps=3.94u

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

.ends clockgen
