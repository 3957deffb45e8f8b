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

xmd0     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmd1     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmd2     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmd3     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmd4     ibias    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xcg      ibias    VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* ib_int1, 5 uA
* ----------------------------------------------------------------------------

xmint10  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint11  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint12  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint13  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint14  ib_int1  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u

* ----------------------------------------------------------------------------
* ib_int2, 5 uA
* ----------------------------------------------------------------------------

xmint20  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint21  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint22  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint23  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmint24  ib_int2  ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u

* ----------------------------------------------------------------------------
* ib_add, 5 uA
* ----------------------------------------------------------------------------

xmadd0   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmadd1   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmadd2   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmadd3   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmadd4   ib_add   ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u

* ----------------------------------------------------------------------------
* Comparators, 1 uA each
* ----------------------------------------------------------------------------

xmc0     ib_c0    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmc1     ib_c1    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmc2     ib_c2    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmc3     ib_c3    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmc4     ib_c4    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmc5     ib_c5    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmc6     ib_c6    ibias VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232p as=0.232p pd=2.18u ps=2.18u

.ends bias
