* ============================================================================
* dac.spice                    seven-element NRZ resistor DAC with force gates
* ============================================================================
* Element i is up when t_i = 1: its outp resistor is driven to vrefn and its
* outn resistor to vrefp, which pulls v1 down. force_p sets elements 0..4 up
* (+3 units), force_n sets 0..1 up (-3 units), for the trim search. Both
* together set 0..3 up (+1 unit), for the release period after calibration.
*
* The two sides of an element are driven through the same gate, the outp
* side from tb_i and the outn side from t_i, so that a rising and a falling
* element pass the same edges in the sum of its two sides. The comparator's
* falling output moves first and its rising output one inverter later, and
* a side that follows t through one more inverter than the other made the
* charge of a switching element depend on its direction, an error that
* follows |code change| and puts even harmonics of the input in band.
* Each gate is an OAI21, out = !((x | a) & b): b low forces it high, a and
* b high force it low, and in conversion every gate sits at a low and b
* high, with x through one series device to each rail.

.subckt dac VDD VSS vrefp vrefn t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ force_p force_n outp outn

* ----------------------------------------------------------------------------
* Force decode, static in conversion
* ----------------------------------------------------------------------------
* fpb, fnb: the forces inverted; nof = !(force_p | force_n), anyf its
* inverse; nfo = !(force_n & !force_p); pfo = !(force_p & !force_n)

xmf1    fpb    force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf2    fpb    force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf3    fnb    force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf4    fnb    force_n VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf5    nof    force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf6    nof    force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf7    nofx   force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf8    nof    force_n nofx   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf9    anyf   nof    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf10   anyf   nof    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf11   nfo    force_n nfox   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf12   nfox   fpb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf13   nfo    force_n VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf14   nfo    fpb    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf15   pfo    force_p pfox   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf16   pfox   fnb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf17   pfo    force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf18   pfo    fnb    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Element 0
* ----------------------------------------------------------------------------

* d = t | force_p | force_n, db its inverse; d from tb0, db from t0
x0pxn   d0     tb0     d0m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0pan   d0     VSS     d0m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0pbn   d0m    nof     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0pap   d0k    VSS     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x0pxp   d0     tb0     d0k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x0pbp   d0     nof     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0nxn   db0    t0      db0m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0nan   db0    anyf    db0m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0nbn   db0m   VDD     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0nap   db0k   anyf    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x0nxp   db0    t0      db0k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x0nbp   db0    VDD     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm0pn   ep0    d0     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0pp   ep0    d0     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm0nn   en0    db0    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0np   en0    db0    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp0_0 ep0     rp0_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_1 rp0_1   rp0_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_2 rp0_2   rp0_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_3 rp0_3   rp0_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_4 rp0_4   rp0_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_5 rp0_5   rp0_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_6 rp0_6   rp0_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp0_7 rp0_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_0 en0     rn0_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_1 rn0_1   rn0_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_2 rn0_2   rn0_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_3 rn0_3   rn0_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_4 rn0_4   rn0_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_5 rn0_5   rn0_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_6 rn0_6   rn0_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn0_7 rn0_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Element 1
* ----------------------------------------------------------------------------

* d = t | force_p | force_n, db its inverse; d from tb1, db from t1
x1pxn   d1     tb1     d1m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1pan   d1     VSS     d1m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x1pbn   d1m    nof     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1pap   d1k    VSS     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x1pxp   d1     tb1     d1k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x1pbp   d1     nof     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1nxn   db1    t1      db1m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1nan   db1    anyf    db1m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x1nbn   db1m   VDD     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1nap   db1k   anyf    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x1nxp   db1    t1      db1k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x1nbp   db1    VDD     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm1pn   ep1    d1     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1pp   ep1    d1     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm1nn   en1    db1    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1np   en1    db1    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp1_0 ep1     rp1_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_1 rp1_1   rp1_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_2 rp1_2   rp1_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_3 rp1_3   rp1_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_4 rp1_4   rp1_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_5 rp1_5   rp1_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_6 rp1_6   rp1_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp1_7 rp1_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_0 en1     rn1_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_1 rn1_1   rn1_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_2 rn1_2   rn1_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_3 rn1_3   rn1_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_4 rn1_4   rn1_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_5 rn1_5   rn1_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_6 rn1_6   rn1_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn1_7 rn1_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Element 2
* ----------------------------------------------------------------------------

* d = (t & !force_n) | force_p, db its inverse; d from tb2, db from t2
x2pxn   d2     tb2     d2m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x2pan   d2     force_n d2m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x2pbn   d2m    fpb     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x2pap   d2k    force_n VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x2pxp   d2     tb2     d2k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x2pbp   d2     fpb     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x2nxn   db2    t2      db2m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x2nan   db2    force_p db2m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x2nbn   db2m   nfo     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x2nap   db2k   force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x2nxp   db2    t2      db2k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x2nbp   db2    nfo     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm2pn   ep2    d2     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2pp   ep2    d2     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm2nn   en2    db2    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2np   en2    db2    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp2_0 ep2     rp2_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_1 rp2_1   rp2_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_2 rp2_2   rp2_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_3 rp2_3   rp2_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_4 rp2_4   rp2_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_5 rp2_5   rp2_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_6 rp2_6   rp2_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp2_7 rp2_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_0 en2     rn2_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_1 rn2_1   rn2_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_2 rn2_2   rn2_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_3 rn2_3   rn2_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_4 rn2_4   rn2_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_5 rn2_5   rn2_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_6 rn2_6   rn2_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn2_7 rn2_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Element 3
* ----------------------------------------------------------------------------

* d = (t & !force_n) | force_p, db its inverse; d from tb3, db from t3
x3pxn   d3     tb3     d3m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x3pan   d3     force_n d3m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x3pbn   d3m    fpb     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x3pap   d3k    force_n VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x3pxp   d3     tb3     d3k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x3pbp   d3     fpb     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x3nxn   db3    t3      db3m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x3nan   db3    force_p db3m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x3nbn   db3m   nfo     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x3nap   db3k   force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x3nxp   db3    t3      db3k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x3nbp   db3    nfo     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm3pn   ep3    d3     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3pp   ep3    d3     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm3nn   en3    db3    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3np   en3    db3    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp3_0 ep3     rp3_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_1 rp3_1   rp3_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_2 rp3_2   rp3_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_3 rp3_3   rp3_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_4 rp3_4   rp3_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_5 rp3_5   rp3_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_6 rp3_6   rp3_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp3_7 rp3_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_0 en3     rn3_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_1 rn3_1   rn3_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_2 rn3_2   rn3_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_3 rn3_3   rn3_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_4 rn3_4   rn3_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_5 rn3_5   rn3_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_6 rn3_6   rn3_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn3_7 rn3_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Element 4
* ----------------------------------------------------------------------------

* d = (t | force_p) & !force_n, db its inverse; d from tb4, db from t4
x4pxn   d4     tb4     d4m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x4pan   d4     force_n d4m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x4pbn   d4m    pfo     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x4pap   d4k    force_n VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x4pxp   d4     tb4     d4k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x4pbp   d4     pfo     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x4nxn   db4    t4      db4m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x4nan   db4    force_p db4m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x4nbn   db4m   fnb     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x4nap   db4k   force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x4nxp   db4    t4      db4k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x4nbp   db4    fnb     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm4pn   ep4    d4     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4pp   ep4    d4     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm4nn   en4    db4    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4np   en4    db4    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp4_0 ep4     rp4_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_1 rp4_1   rp4_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_2 rp4_2   rp4_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_3 rp4_3   rp4_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_4 rp4_4   rp4_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_5 rp4_5   rp4_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_6 rp4_6   rp4_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp4_7 rp4_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_0 en4     rn4_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_1 rn4_1   rn4_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_2 rn4_2   rn4_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_3 rn4_3   rn4_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_4 rn4_4   rn4_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_5 rn4_5   rn4_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_6 rn4_6   rn4_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn4_7 rn4_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Element 5
* ----------------------------------------------------------------------------

* d = t & !force_p & !force_n, db its inverse; d from tb5, db from t5
x5pxn   d5     tb5     d5m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x5pan   d5     anyf    d5m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x5pbn   d5m    VDD     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x5pap   d5k    anyf    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x5pxp   d5     tb5     d5k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x5pbp   d5     VDD     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x5nxn   db5    t5      db5m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x5nan   db5    VSS     db5m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x5nbn   db5m   nof     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x5nap   db5k   VSS     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x5nxp   db5    t5      db5k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x5nbp   db5    nof     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm5pn   ep5    d5     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5pp   ep5    d5     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm5nn   en5    db5    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5np   en5    db5    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp5_0 ep5     rp5_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_1 rp5_1   rp5_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_2 rp5_2   rp5_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_3 rp5_3   rp5_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_4 rp5_4   rp5_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_5 rp5_5   rp5_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_6 rp5_6   rp5_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp5_7 rp5_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_0 en5     rn5_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_1 rn5_1   rn5_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_2 rn5_2   rn5_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_3 rn5_3   rn5_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_4 rn5_4   rn5_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_5 rn5_5   rn5_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_6 rn5_6   rn5_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn5_7 rn5_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Element 6
* ----------------------------------------------------------------------------

* d = t & !force_p & !force_n, db its inverse; d from tb6, db from t6
x6pxn   d6     tb6     d6m    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x6pan   d6     anyf    d6m    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x6pbn   d6m    VDD     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x6pap   d6k    anyf    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x6pxp   d6     tb6     d6k    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x6pbp   d6     VDD     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x6nxn   db6    t6      db6m   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x6nan   db6    VSS     db6m   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x6nbn   db6m   nof     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x6nap   db6k   VSS     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x6nxp   db6    t6      db6k   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
x6nbp   db6    nof     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drivers, about 150 Ohm on, so their spread is below 0.001 % of 280 kOhm
xm6pn   ep6    d6     vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6pp   ep6    d6     vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm6nn   en6    db6    vrefn  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6np   en6    db6    vrefp  vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 280 kOhm each side in eight kit pieces, so the line delay is simulated
xrp6_0 ep6     rp6_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_1 rp6_1   rp6_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_2 rp6_2   rp6_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_3 rp6_3   rp6_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_4 rp6_4   rp6_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_5 rp6_5   rp6_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_6 rp6_6   rp6_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrp6_7 rp6_7   outp    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_0 en6     rn6_1   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_1 rn6_1   rn6_2   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_2 rn6_2   rn6_3   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_3 rn6_3   rn6_4   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_4 rn6_4   rn6_5   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_5 rn6_5   rn6_6   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_6 rn6_6   rn6_7   VSS sky130_fd_pr__res_high_po w=5.73 l=616.6
xrn6_7 rn6_7   outn    VSS sky130_fd_pr__res_high_po w=5.73 l=616.6

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_d0  d0  VSS 5f
cw_db0 db0 VSS 5f
cw_d1  d1  VSS 5f
cw_db1 db1 VSS 5f
cw_d2  d2  VSS 5f
cw_db2 db2 VSS 5f
cw_d3  d3  VSS 5f
cw_db3 db3 VSS 5f
cw_d4  d4  VSS 5f
cw_db4 db4 VSS 5f
cw_d5  d5  VSS 5f
cw_db5 db5 VSS 5f
cw_d6  d6  VSS 5f
cw_db6 db6 VSS 5f
cw_outp outp VSS 40f
cw_outn outn VSS 40f

.ends dac
