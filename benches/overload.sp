rudder-sigma whole circuit: -3 dBFS DC through calibration
* ============================================================================
* overload.sp                  recovery from -3 dBFS DC after calibration
* ============================================================================
* The input sits at -0.707 FS from 10 us, so the loop leaves calibration into
* a DC input at the edge of its range. overload_post.py finds the last run of
* full-scale codes and the mean of 128 cycles after 64 settling cycles.

.option num_threads=1 method=trap bypass=1 klu
.include $ROOT/ip/quantizer.spice
.include $ROOT/ip/rudder_sigma.spice
.model rs_cal_logic d_cosim simulation="$ROOT/build/cosim/rs_cal_cosim.so"

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd  vdd   0 pwl(0 0 0.5u {vdd})
vcm  vcm   0 {vcm}
vrp  vrefp 0 {vrefp}
vrn  vrefn 0 {vrefn}
iib  0 ibias {ibias}

* ----------------------------------------------------------------------------
* Clock, reset and input
* ----------------------------------------------------------------------------

vclk clks  0 pulse(0 {vdd} 156.25n 0.5n 0.5n 155.75n 312.5n)
rclk clks  clk  50
vrst rstn  0 pwl(0 0 2u 0 2.001u {vdd})

* -0.707 FS is -0.31815 V per side
vsp  sp    0 pwl(0 {vcm} 10u {vcm} 10.01u {vcm-0.31815})
vsn  sn    0 pwl(0 {vcm} 10u {vcm} 10.01u {vcm+0.31815})
rinp sp    vinp 50
rinn sn    vinn 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

x1 vdd 0 vinp vinn vcm vrefp vrefn ibias clk rstn
+  t0 t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 ready rudder_sigma

.csparam supply = {vdd}

.control
* XSPICE cuts trtol to 1 with the logic in the deck; the default of 7
* halves the CPU time of the long runs.
set xtrtol=7
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)
tran 78.125n 86u 0 20n
let half = supply/2
meas tran t_ready when v(ready)=half rise=1
let cycles = (t_ready - 2u)/312.5n
echo "cal_cycles = $&cycles"
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
wrdata codes.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
