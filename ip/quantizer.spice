* ============================================================================
* quantizer.spice              ladder and seven comparators
* ============================================================================
* Comparator i decides y > (2i - 6) units of 64.29 mV at the adder's half
* scale; T is thermometer, t0 the lowest threshold.

.subckt quantizer VDD VSS vrefp vrefn tap_p tap_n yp yn p1 p1b p1e p2 p2b p2e ret
+ ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6

xlad VDD VSS vrefp vrefn tap_p tap_n lm3 lm2 lm1 lp1 lp2 lp3 tp3 tn3 ladder

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------

xc0  VDD VSS ib_c0 yp yn lm3 lp3 p1e p1 p1b p2e p2 p2b p2b ret t0 tb0 comparator
xc1  VDD VSS ib_c1 yp yn lm2 lp2 p1e p1 p1b p2e p2 p2b p2b ret t1 tb1 comparator
xc2  VDD VSS ib_c2 yp yn lm1 lp1 p1e p1 p1b p2e p2 p2b p2b ret t2 tb2 comparator
xc3  VDD VSS ib_c3 yp yn tp3 tn3 p1e p1 p1b p2e p2 p2b p2b ret t3 tb3 comparator
xc4  VDD VSS ib_c4 yp yn lp1 lm1 p1e p1 p1b p2e p2 p2b p2b ret t4 tb4 comparator
xc5  VDD VSS ib_c5 yp yn lp2 lm2 p1e p1 p1b p2e p2 p2b p2b ret t5 tb5 comparator
xc6  VDD VSS ib_c6 yp yn lp3 lm3 p1e p1 p1b p2e p2 p2b p2b ret t6 tb6 comparator

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_yp  yp  VSS 60f
cw_yn  yn  VSS 60f
cw_p2b p2b VSS 30f

.ends quantizer
