* ============================================================================
* rudder_sigma.spice           noise-coupled CT delta-sigma modulator, top level
* ============================================================================
* The calibration logic is a d_cosim instance of model rs_cal_logic, which
* the testbench defines with the path of the library built from rtl/. Its
* outputs reach the switches through bridges and kit buffers.

.subckt rudder_sigma VDD VSS VINP VINN VCM VREFP VREFN IBIAS CLK RST_N
+ T0 T1 T2 T3 T4 T5 T6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------

xbias VDD VSS IBIAS ib_int1 ib_int2 ib_add ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 bias
xclk  VDD VSS CLK p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck clockgen

* ----------------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------------

xint1 VDD VSS ib_int1 VCM VINP VINN sump sumn v1p v1n cal rst1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 int1
xint2 VDD VSS ib_int2 VCM v1p v1n v2p v2n sump sumn rst2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 int2
xadd  VDD VSS ib_add VCM VREFP VREFN v1p v1n v2p v2n T0 T1 T2 T3 T4 T5 T6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+     yp yn p1 p1b p1e p1eb p2 p2b p2e p2eb hold adder

* ----------------------------------------------------------------------------
* Quantizer and DAC
* ----------------------------------------------------------------------------

xq    VDD VSS VREFP VREFN tap_p tap_n yp yn p1 p1b p1e p2 p2b p2e ret
+     ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6
+     T0 T1 T2 T3 T4 T5 T6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 quantizer
xdac  VDD VSS VREFP VREFN T0 T1 T2 T3 T4 T5 T6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+     force_p force_n sump sumn dac

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

aread [lck RST_N T3 T6 T0] [d_clk d_rst_n d_cmp d_cmp_top d_cmp_bottom] rs_read
.model rs_read adc_bridge (in_low=0.9 in_high=0.9)

alogic [d_clk d_rst_n d_cmp d_cmp_top d_cmp_bottom]
+      [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ready d_cal d_rst1 d_rst2 d_hold
+       d_force_p d_force_n d_tap_p d_tap_n] rs_cal_logic

adrive [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ready d_cal d_rst1 d_rst2 d_hold
+       d_force_p d_force_n d_tap_p d_tap_n]
+      [a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_ready a_cal a_rst1 a_rst2 a_hold
+       a_force_p a_force_n a_tap_p a_tap_n] rs_drive
.model rs_drive dac_bridge (out_low=0 out_high=1.8 t_rise=0.5n t_fall=0.5n)

* kit buffers give every switch a real edge from VDD
xb0  a_trim0   VSS VSS VDD VDD TRIM0   sky130_fd_sc_hd__buf_2
xb1  a_trim1   VSS VSS VDD VDD TRIM1   sky130_fd_sc_hd__buf_2
xb2  a_trim2   VSS VSS VDD VDD TRIM2   sky130_fd_sc_hd__buf_2
xb3  a_trim3   VSS VSS VDD VDD TRIM3   sky130_fd_sc_hd__buf_2
xb4  a_trim4   VSS VSS VDD VDD TRIM4   sky130_fd_sc_hd__buf_2
xb14 a_trim5   VSS VSS VDD VDD TRIM5   sky130_fd_sc_hd__buf_2
xb5  a_ready   VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_2
xb6  a_cal     VSS VSS VDD VDD cal     sky130_fd_sc_hd__buf_2
xb7  a_rst1    VSS VSS VDD VDD rst1    sky130_fd_sc_hd__buf_2
xb8  a_rst2    VSS VSS VDD VDD rst2    sky130_fd_sc_hd__buf_2
xb9  a_hold    VSS VSS VDD VDD hold    sky130_fd_sc_hd__buf_2
xb10 a_force_p VSS VSS VDD VDD force_p sky130_fd_sc_hd__buf_2
xb11 a_force_n VSS VSS VDD VDD force_n sky130_fd_sc_hd__buf_2
xb12 a_tap_p   VSS VSS VDD VDD tap_p   sky130_fd_sc_hd__buf_2
xb13 a_tap_n   VSS VSS VDD VDD tap_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_sump sump VSS 80f
cw_sumn sumn VSS 80f
cw_v1p  v1p  VSS 60f
cw_v1n  v1n  VSS 60f
cw_v2p  v2p  VSS 40f
cw_v2n  v2n  VSS 40f
cw_trim0 TRIM0 VSS 40f
cw_trim1 TRIM1 VSS 40f
cw_trim2 TRIM2 VSS 40f
cw_trim3 TRIM3 VSS 40f
cw_trim4 TRIM4 VSS 40f
cw_trim5 TRIM5 VSS 40f

.ends rudder_sigma
