* ============================================================================
* bias.spice                   IBIAS mirrors to every analog block
* ============================================================================
* Each output sinks its current from the block's own diode. One unit is
* 0.8 um / 2 um at 1 uA, gm/ID about 12, long for matching; outputs are whole
* units, repeated rather than multiplied, so each has its own mismatch draw.

.subckt bias VDD VSS ibias ib_int1 ib_int2 ib_add ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6

* ----------------------------------------------------------------------------
* Input diode, 5 uA
* ----------------------------------------------------------------------------

xmd0     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmd1     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmd2     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmd3     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmd4     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcg      ibias    VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* ib_int1, 5 uA
* ----------------------------------------------------------------------------

xmint10  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint11  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint12  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint13  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint14  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ----------------------------------------------------------------------------
* ib_int2, 5 uA
* ----------------------------------------------------------------------------

xmint20  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint21  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint22  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint23  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmint24  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ----------------------------------------------------------------------------
* ib_add, 5 uA
* ----------------------------------------------------------------------------

xmadd0   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmadd1   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmadd2   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmadd3   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmadd4   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ----------------------------------------------------------------------------
* Comparators, 1 uA each
* ----------------------------------------------------------------------------

xmc0     ib_c0    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmc1     ib_c1    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmc2     ib_c2    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmc3     ib_c3    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmc4     ib_c4    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmc5     ib_c5    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmc6     ib_c6    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends bias
