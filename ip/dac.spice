* ============================================================================
* dac.spice                    seven-element NRZ resistor DAC with force gates
* ============================================================================
* Element i is up when t_i = 1: its outp resistor is driven to vrefn and its
* outn resistor to vrefp, which pulls v1 down. force_p sets elements 0..4 up
* (+3 units), force_n sets 0..1 up (-3 units), for the trim search. Both
* together set 0..3 up (+1 unit), for the release period after calibration.

.subckt dac VDD VSS vrefp vrefn t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ force_p force_n outp outn

* ----------------------------------------------------------------------------
* Force inversion
* ----------------------------------------------------------------------------

xmf1    fpb    force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf2    fpb    force_p VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmf3    fnb    force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf4    fnb    force_n VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Element 0
* ----------------------------------------------------------------------------

* d = t | force_p | force_n
xm0a    db0    t0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0b    db0    force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0c    db0    force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0d    x0a    t0     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm0e    x0b    force_p x0a    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm0f    db0    force_n x0b    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm0g    d0     db0    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm0h    d0     db0    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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

* d = t | force_p | force_n
xm1a    db1    t1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1b    db1    force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1c    db1    force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1d    x1a    t1     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm1e    x1b    force_p x1a    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm1f    db1    force_n x1b    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm1g    d1     db1    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm1h    d1     db1    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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

* d = (t & !force_n) | force_p
xm2a    x2     t2     x2a    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2b    x2a    fnb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2c    x2     t2     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2d    x2     fnb    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2e    d2     x2     x2b    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2f    x2b    fpb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2g    d2     x2     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2h    d2     fpb    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2i    db2    d2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2j    db2    d2     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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

* d = (t & !force_n) | force_p
xm3a    x3     t3     x3a    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3b    x3a    fnb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3c    x3     t3     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3d    x3     fnb    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3e    d3     x3     x3b    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3f    x3b    fpb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3g    d3     x3     VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3h    d3     fpb    VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3i    db3    d3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3j    db3    d3     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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

* d = (t | force_p) & !force_n, so both forces together leave it down (+1 unit)
* series pfets twice the nfets' width, as in element 0's gate
xm4a    x4     t4     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4b    x4     force_p VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4c    x4a    t4     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm4d    x4     force_p x4a   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm4e    d4     x4     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm4f    d4     force_n VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm4g    x4b    x4     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm4h    d4     force_n x4b   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm4i    db4    d4     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm4j    db4    d4     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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

* d = t & !force_p & !force_n
xm5a    d5     tb5    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5b    d5     force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5c    d5     force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5d    x5a    tb5    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm5e    x5b    force_p x5a    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm5f    d5     force_n x5b    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm5g    db5    d5     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm5h    db5    d5     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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

* d = t & !force_p & !force_n
xm6a    d6     tb6    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6b    d6     force_p VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6c    d6     force_n VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6d    x6a    tb6    VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm6e    x6b    force_p x6a    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm6f    d6     force_n x6b    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm6g    db6    d6     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm6h    db6    d6     VDD    VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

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
