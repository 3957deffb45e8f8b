rudder-sigma whole circuit: power-up, calibration and three DC inputs
* ============================================================================
* top.sp                       power-up, trim, DC transfer and supply power
* ============================================================================
* The supply ramps in 0.5 us and reset is released at 2 us. From 20 us the
* input steps through -0.6, 0 and +0.45 FS, 160 cycles each; top.py
* scores the mean of the last 128 cycles of each step.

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

* -0.6 FS is -0.27 V per side, +0.45 FS is +0.2025 V per side
vsp  sp    0 pwl(0 {vcm} 20u {vcm} 20.01u {vcm-0.27} 70u {vcm-0.27} 70.01u {vcm}
+                120u {vcm} 120.01u {vcm+0.2025} 170u {vcm+0.2025})
vsn  sn    0 pwl(0 {vcm} 20u {vcm} 20.01u {vcm+0.27} 70u {vcm+0.27} 70.01u {vcm}
+                120u {vcm} 120.01u {vcm-0.2025} 170u {vcm-0.2025})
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
tran 78.125n 170u 0 20n
let half = supply/2
meas tran t_ready when v(ready)=half rise=1
let cycles = (t_ready - 2u)/312.5n
echo "cal_cycles = $&cycles"
meas tran i_supply avg i(vdd) from=25u to=170u
let power = -i_supply*supply*1000
echo "power_mw = $&power"
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
wrdata codes.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
