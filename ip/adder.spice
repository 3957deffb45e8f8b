* ============================================================================
* adder.spice                  noise-coupled switched-capacitor adder
* ============================================================================
* The feedback capacitor CF is reset only while hold is high, so in
* conversion the previous output stays on it and the quantization error
* re-enters with unit gain. Every capacitor of the transfer is built from
* one 2.1 um x 2.1 um kit cell (about 10 fF), and each coefficient is a
* ratio of cell counts.

.subckt adder VDD VSS ib VCM VREFP VREFN v1p v1n v2p v2n T0 T1 T2 T3 T4 T5 T6
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 yp yn p1 p1b p1e p1eb p2 p2b p2e p2eb hold

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xbp     ib     ib     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 5 uA reference
xbpn    vbn    ib     VDD    VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58               $ 10 uA
xbn     vbn    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ gm/ID about 13
xbpc    vbnc   ib     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 5 uA
xbnc    vbnc   vbnc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ narrow, sets the sink Vds
xbnp    vbpc   vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 10 uA
xbpp    vbpc   vbpc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ 18 times the cascode density

* fold source reference, cascoded so that it sees the Vds of the fold sources
xbnq    vbp    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 5 uA
xbqk    vbp    vbpc   rq     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbq     rq     vbp    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcbn    vbn    VSS    sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcbp    vbp    VDD    sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ----------------------------------------------------------------------------
* Folded-cascode OTA
* ----------------------------------------------------------------------------

* tail 60 uA, each fold source 60 uA, each output branch 30 uA
xtail   tail   vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinp    fp     vgp    tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ gm/ID about 17, sets the speed
xinn    fn     vgn    tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrp    fp     vbp    VDD    VDD  sky130_fd_pr__pfet_01v8 w=72 l=1 nf=24 ad=20.88 as=20.88 pd=144.58 ps=144.58         $ gm/ID about 11, wide for headroom
xsrn    fn     vbp    VDD    VDD  sky130_fd_pr__pfet_01v8 w=72 l=1 nf=24 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpcp    yp     vbpc   fp     VDD  sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcn    yn     vbpc   fn     VDD  sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xncp    yp     vbnc   sp     VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncn    yn     vbnc   sn     VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xskp    sp     cm     VSS    VSS  sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58              $ gm/ID about 12, CMFB gate
xskn    sn     cm     VSS    VSS  sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense capacitors, 53 fF each
xccp    cm     yp     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn    cm     yn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh capacitors, charged to VCM - vbn in phi2 and shared in phi1
* Equal to the sense capacitors, they halve the common-mode error a cycle,
* so with reset released as the supply settles it is about 20 mV at the
* first trial.
xcsp    sbp    scp    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn    sbn    scn    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsan    scp    p2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap    scp    p2b    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn    scn    p2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp    scn    p2b    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc     sbp    p2     vbn    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd     sbn    p2     vbn    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsen    scp    p1     yp     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsep    scp    p1b    yp     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfn    scn    p1     yn     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfp    scn    p1b    yn     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg     sbp    p1     cm     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh     sbn    p1     cm     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Switch control
* ----------------------------------------------------------------------------

* p1h = p1 and not hold
xg1a    p1h    p1b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1b    p1h    hold   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1c    g1x    p1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg1d    p1h    hold   g1x    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg1e    p1hb   p1h    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1f    p1hb   p1h    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* p2h = p2 or hold
xg2a    p2hb   p2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2b    p2hb   hold   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2c    g2x    p2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg2d    p2hb   hold   g2x    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg2e    p2h    p2hb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2f    p2h    p2hb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* rst = p1e and hold
xg3a    holdb  hold   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3b    holdb  hold   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3c    rst    p1eb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3d    rst    holdb  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3e    g3x    p1eb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg3f    rst    holdb  g3x    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg3g    rstb   rst    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3h    rstb   rst    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Top plates and feedback
* ----------------------------------------------------------------------------

* top plates open first in each phase, so the bottom-plate charge is never stored
* Mid-rail switches are lvt at l = 0.35 um. With 0.9 V of body bias an lvt
* nfet at l = 0.15 um is nearly off at ss_cold.
xtapn   tpp    p1e    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapp   tpp    p1eb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtann   tpn    p1e    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtanp   tpn    p1eb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* in the transfer loop, about 2 kOhm at ss_cold against 0.65 pF
xtbpn   tpp    p2e    vgp    VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtbpp   tpp    p2eb   vgp    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtbnn   tpn    p2e    vgn    VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtbnp   tpn    p2eb   vgn    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback reset in calibration only
xrspn   vgp    rst    yp     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrspp   vgp    rstb   yp     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsnn   vgn    rst    yn     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsnp   vgn    rstb   yn     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CF, 33 cells per side, the reference of every ratio
xcfp0    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp1    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp2    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp3    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp4    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp5    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp6    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp7    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp8    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp9    vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp10   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp11   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp12   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp13   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp14   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp15   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp16   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp17   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp18   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp19   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp20   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp21   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp22   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp23   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp24   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp25   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp26   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp27   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp28   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp29   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp30   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp31   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfp32   vgp    yp     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn0    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn1    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn2    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn3    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn4    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn5    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn6    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn7    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn8    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn9    vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn10   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn11   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn12   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn13   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn14   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn15   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn16   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn17   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn18   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn19   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn20   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn21   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn22   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn23   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn24   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn25   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn26   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn27   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn28   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn29   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn30   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn31   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcfn32   vgn    yn     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ----------------------------------------------------------------------------
* First integrator input
* ----------------------------------------------------------------------------

xi1pn   b1p    p1     v1p    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1pp   b1p    p1b    v1p    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1nn   b1n    p1     v1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1np   b1n    p1b    v1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* about 4 kOhm at ss_cold, a pole near 200 MHz with C1
xz1pn   b1p    p2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xz1pp   b1p    p2b    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xz1nn   b1n    p2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xz1np   b1n    p2b    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* C1, 16 cells per side: c1/2 = C1/CF = 16/33
xc1p0    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p1    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p2    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p3    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p4    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p5    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p6    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p7    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p8    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p9    tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p10   tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p11   tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p12   tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p13   tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p14   tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1p15   tpp    b1p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n0    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n1    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n2    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n3    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n4    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n5    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n6    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n7    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n8    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n9    tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n10   tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n11   tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n12   tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n13   tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n14   tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1n15   tpn    b1n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ----------------------------------------------------------------------------
* Second integrator input
* ----------------------------------------------------------------------------

xi2pn   b2p    p1     v2p    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2pp   b2p    p1b    v2p    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2nn   b2n    p1     v2n    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2np   b2n    p1b    v2n    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz2pn   b2p    p2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xz2pp   b2p    p2b    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xz2nn   b2n    p2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xz2np   b2n    p2b    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* C2, 30 cells per side: c2/2 = C2/CF = 30/33
xc2p0    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p1    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p2    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p3    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p4    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p5    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p6    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p7    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p8    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p9    tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p10   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p11   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p12   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p13   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p14   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p15   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p16   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p17   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p18   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p19   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p20   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p21   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p22   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p23   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p24   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p25   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p26   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p27   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p28   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2p29   tpp    b2p    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n0    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n1    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n2    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n3    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n4    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n5    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n6    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n7    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n8    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n9    tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n10   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n11   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n12   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n13   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n14   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n15   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n16   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n17   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n18   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n19   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n20   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n21   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n22   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n23   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n24   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n25   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n26   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n27   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n28   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2n29   tpn    b2n    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ----------------------------------------------------------------------------
* Error branch
* ----------------------------------------------------------------------------

* alpha = 14*CD/CF = 14*3/33, with CD the cells of one element per side.
* In phi1 element i samples VREFN on the p side and VREFP on the n side when
* T_i is high, the other way round when it is low, and VCM while hold is
* high, so a high T_i lowers y by 0.9 V*CD/CF.

* element 0
xd0a    dp0    T0     dp0x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0b    dp0x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0c    dp0    T0     dp0y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0d    dp0y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0e    dn0    tb0    dn0x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0f    dn0x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0g    dn0    tb0    dn0y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0h    dn0y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv0pn   dp0    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv0pp   dp0    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv0nn   dn0    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv0np   dn0    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0p0    tpp    dp0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd0p1    tpp    dp0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd0p2    tpp    dp0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd0n0    tpn    dn0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd0n1    tpn    dn0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd0n2    tpn    dn0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* element 1
xd1a    dp1    T1     dp1x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1b    dp1x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1c    dp1    T1     dp1y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1d    dp1y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1e    dn1    tb1    dn1x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1f    dn1x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1g    dn1    tb1    dn1y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1h    dn1y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv1pn   dp1    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv1pp   dp1    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv1nn   dn1    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv1np   dn1    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p0    tpp    dp1    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd1p1    tpp    dp1    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd1p2    tpp    dp1    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd1n0    tpn    dn1    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd1n1    tpn    dn1    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd1n2    tpn    dn1    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* element 2
xd2a    dp2    T2     dp2x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2b    dp2x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2c    dp2    T2     dp2y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2d    dp2y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2e    dn2    tb2    dn2x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2f    dn2x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2g    dn2    tb2    dn2y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2h    dn2y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv2pn   dp2    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2pp   dp2    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2nn   dn2    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2np   dn2    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p0    tpp    dp2    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd2p1    tpp    dp2    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd2p2    tpp    dp2    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd2n0    tpn    dn2    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd2n1    tpn    dn2    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd2n2    tpn    dn2    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* element 3
xd3a    dp3    T3     dp3x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3b    dp3x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3c    dp3    T3     dp3y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3d    dp3y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3e    dn3    tb3    dn3x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3f    dn3x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3g    dn3    tb3    dn3y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3h    dn3y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv3pn   dp3    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv3pp   dp3    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv3nn   dn3    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv3np   dn3    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p0    tpp    dp3    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd3p1    tpp    dp3    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd3p2    tpp    dp3    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd3n0    tpn    dn3    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd3n1    tpn    dn3    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd3n2    tpn    dn3    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* element 4
xd4a    dp4    T4     dp4x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4b    dp4x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4c    dp4    T4     dp4y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4d    dp4y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4e    dn4    tb4    dn4x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4f    dn4x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4g    dn4    tb4    dn4y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4h    dn4y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv4pn   dp4    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv4pp   dp4    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv4nn   dn4    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv4np   dn4    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p0    tpp    dp4    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd4p1    tpp    dp4    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd4p2    tpp    dp4    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd4n0    tpn    dn4    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd4n1    tpn    dn4    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd4n2    tpn    dn4    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* element 5
xd5a    dp5    T5     dp5x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5b    dp5x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5c    dp5    T5     dp5y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5d    dp5y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5e    dn5    tb5    dn5x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5f    dn5x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5g    dn5    tb5    dn5y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5h    dn5y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv5pn   dp5    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv5pp   dp5    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv5nn   dn5    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv5np   dn5    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p0    tpp    dp5    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd5p1    tpp    dp5    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd5p2    tpp    dp5    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd5n0    tpn    dn5    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd5n1    tpn    dn5    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd5n2    tpn    dn5    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* element 6
xd6a    dp6    T6     dp6x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6b    dp6x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6c    dp6    T6     dp6y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6d    dp6y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6e    dn6    tb6    dn6x   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6f    dn6x   p1h    VREFN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6g    dn6    tb6    dn6y   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6h    dn6y   p1hb   VREFP  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv6pn   dp6    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv6pp   dp6    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv6nn   dn6    p2h    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv6np   dn6    p2hb   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6p0    tpp    dp6    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd6p1    tpp    dp6    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd6p2    tpp    dp6    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd6n0    tpn    dn6    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd6n1    tpn    dn6    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xd6n2    tpn    dn6    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_vgp   vgp   VSS 20f
cw_vgn   vgn   VSS 20f
cw_tpp   tpp   VSS 40f
cw_tpn   tpn   VSS 40f
cw_yp    yp    VSS 40f
cw_yn    yn    VSS 40f
cw_cm    cm    VSS 10f
cw_fp    fp    VSS 10f
cw_fn    fn    VSS 10f
cw_p1h   p1h   VSS 30f
cw_p1hb  p1hb  VSS 30f
cw_p2h   p2h   VSS 30f
cw_p2hb  p2hb  VSS 30f

.ends adder
