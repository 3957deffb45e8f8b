rudder-sigma whole circuit, -6 dBFS sine in bin 5 of 1024
* ============================================================================
* sine.sp                      whole-circuit sine, codes for the FFT
* ============================================================================
* Reset is released at 2 us; calibration ends near 18 us; 32 cycles settle
* and the last 1024 of the record are scored by sine_post.py. The clock is a
* seeded 20 ps rms jittered PWL source from make_clock.py.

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

.include $ROOT/tests/cases/clock_jitter.spice
rclk clks  clk  50
vrst rstn  0 pwl(0 0 2u 0 2.001u {vdd})

* 0.225 V per side is -6 dBFS of 0.9 V differential; 15.625 kHz is bin 5
vsp  sp    0 sin({vcm} 0.225 15625 0 0 0)
vsn  sn    0 sin({vcm} -0.225 15625 0 0 0)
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
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 78.125n 352u 0 20n
let half = supply/2
meas tran t_ready when v(ready)=half rise=1
let cycles = (t_ready - 2u)/312.5n
echo "cal_cycles = $&cycles"
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
wrdata codes.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
