rudder-sigma whole circuit, -6 dBFS sine in bin 4 of 1024, harmonics in band
* ============================================================================
* harmonics.sp                 whole-circuit sine whose harmonics fall in band
* ============================================================================
* One record of harmonics.py: the tone is 12.5 kHz, bin 4 of 1024, so its
* second to fourth harmonics (25, 37.5, 50 kHz) fall in the band. Reset is
* released at 2 us, calibration ends near 21 us, and harmonics.py scores
* the last 1024 periods. $CLOCK is the record's seeded 20 ps rms jittered
* clock from make_clock.py, and {phase} the record's input phase. Each T,
* TRIM and READY output drives one kit buffer input, as logic would load it.

.option num_threads=1 method=trap bypass=0 klu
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

.include $CLOCK
rclk clks  clk  50
vrst rstn  0 pwl(0 0 2u 0 2.001u {vdd})

* 0.225 V per side is -6 dBFS of 0.9 V differential
vsp  sp    0 sin({vcm} 0.225 12500 0 0 {phase})
vsn  sn    0 sin({vcm} -0.225 12500 0 0 {phase})
rinp sp    vinp 50
rinn sn    vinn 50

* ----------------------------------------------------------------------------
* Device under test and its output loads
* ----------------------------------------------------------------------------

x1 vdd 0 vinp vinn vcm vrefp vrefn ibias clk rstn
+  t0 t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 ready rudder_sigma

xl0  t0    0 0 vdd vdd l0  sky130_fd_sc_hd__buf_2
xl1  t1    0 0 vdd vdd l1  sky130_fd_sc_hd__buf_2
xl2  t2    0 0 vdd vdd l2  sky130_fd_sc_hd__buf_2
xl3  t3    0 0 vdd vdd l3  sky130_fd_sc_hd__buf_2
xl4  t4    0 0 vdd vdd l4  sky130_fd_sc_hd__buf_2
xl5  t5    0 0 vdd vdd l5  sky130_fd_sc_hd__buf_2
xl6  t6    0 0 vdd vdd l6  sky130_fd_sc_hd__buf_2
xl7  trim0 0 0 vdd vdd l7  sky130_fd_sc_hd__buf_2
xl8  trim1 0 0 vdd vdd l8  sky130_fd_sc_hd__buf_2
xl9  trim2 0 0 vdd vdd l9  sky130_fd_sc_hd__buf_2
xl10 trim3 0 0 vdd vdd l10 sky130_fd_sc_hd__buf_2
xl11 trim4 0 0 vdd vdd l11 sky130_fd_sc_hd__buf_2
xl12 trim5 0 0 vdd vdd l12 sky130_fd_sc_hd__buf_2
xl13 ready 0 0 vdd vdd l13 sky130_fd_sc_hd__buf_2

.csparam supply = {vdd}

.control
* trtol stays at the 1 that XSPICE sets with the logic in the deck: at
* the 7 of the other long runs each DAC driver edge falls in one time
* step, and where that step lands moves the charge the edge delivers.
* Device bypass is off: at reltol 1e-3 the device evaluations that it
* skips put a third harmonic near -78 dBc into the records.
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 78.125n 352u 0 20n
let half = supply/2
meas tran t_ready when v(ready)=half rise=1
let cycles = (t_ready - 2u)/312.5n
echo "cal_cycles = $&cycles"
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
wrdata $CODES v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
