* ============================================================================
* ladder.spice                 threshold and calibration taps, tap select
* ============================================================================
* Taps lm3..lp3 sit at 0.9 V + k * 64.29 mV. Comparator i takes l(i-3) and
* l(3-i), so its threshold is (2i - 6) units of 64.29 mV at the adder's half
* scale. tp3/tn3 feed the middle comparator: 0.9 V on both in conversion, or
* a calibration pair.

.subckt ladder VDD VSS vrefp vrefn tap_p tap_n lm3 lm2 lm1 lp1 lp2 lp3 tp3 tn3

* ----------------------------------------------------------------------------
* String, 30 kOhm, 30 uA from the references
* ----------------------------------------------------------------------------
* 64.29 mV segments are 2143 Ohm (l = 17.56 um at w = 2.85 um, 113.9 Ohm/um
* plus a 143 Ohm head). The calibration taps split the outer segments at
* +/-154.5 mV per side. In the whole circuit the adder level after three
* periods of 3/7 FS, at the code that puts int1's time constant at 10 kHz on
* nominal, reads 308.6 mV across at ss_hot and 311.7 to 312.8 mV at the
* other corners. The logic runs each trial half a step low, so the searches
* round and the taps sit near that level with no step added.

xr0   vrefn   lm3     VSS sky130_fd_pr__res_high_po w=2.85 l=73.98
xr1   lm3     ncal_m  VSS sky130_fd_pr__res_high_po w=2.85 l=9.97
xr2   ncal_m  lm2     VSS sky130_fd_pr__res_high_po w=2.85 l=6.33
xr3   lm2     lm1     VSS sky130_fd_pr__res_high_po w=2.85 l=17.56
xr4   lm1     n_0     VSS sky130_fd_pr__res_high_po w=2.85 l=17.56
xr5   n_0     lp1     VSS sky130_fd_pr__res_high_po w=2.85 l=17.56
xr6   lp1     lp2     VSS sky130_fd_pr__res_high_po w=2.85 l=17.56
xr7   lp2     ncal_p  VSS sky130_fd_pr__res_high_po w=2.85 l=6.33
xr8   ncal_p  lp3     VSS sky130_fd_pr__res_high_po w=2.85 l=9.97
xr9   lp3     vrefp   VSS sky130_fd_pr__res_high_po w=2.85 l=73.98

* ----------------------------------------------------------------------------
* Select decode
* ----------------------------------------------------------------------------

* sel_c = nor(tap_p, tap_n)
xmd1  sel_c  tap_p  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2  sel_c  tap_n  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd3  sel_x  tap_p  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd4  sel_c  tap_n  sel_x  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd5  sel_cb sel_c  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd6  sel_cb sel_c  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd7  tap_pb tap_p  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd8  tap_pb tap_p  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd9  tap_nb tap_n  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd10 tap_nb tap_n  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Middle comparator taps
* ----------------------------------------------------------------------------
* Gates of 2 um / 0.15 um pass 0.66 to 1.14 V with a few kOhm at 1.7 V, which
* charges the 80 fF input capacitors in well under a ns.

xms1  tp3 sel_c  n_0    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2  tp3 sel_cb n_0    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3  tp3 tap_p  ncal_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4  tp3 tap_pb ncal_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5  tp3 tap_n  ncal_m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6  tp3 tap_nb ncal_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms7  tn3 sel_c  n_0    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms8  tn3 sel_cb n_0    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms9  tn3 tap_p  ncal_m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms10 tn3 tap_pb ncal_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms11 tn3 tap_n  ncal_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms12 tn3 tap_nb ncal_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_tp3 tp3 VSS 10f
cw_tn3 tn3 VSS 10f
cw_n0  n_0 VSS 15f

.ends ladder
