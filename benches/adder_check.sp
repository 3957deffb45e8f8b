adder_check coefficients, charge retention and settling of the adder
* ============================================================================
* adder_check.sp               adder coefficients, beta and settling
* ============================================================================
* Cycle k runs from k*Ts (CLK fall, phi1) to (k+1)*Ts, and y[k] is read 3 ns
* before its end. The sequence, with m the number of elements high:
*
*   cycles     hold  v1 (diff)  v2 (diff)  m           figure
*   0 to 11    1     0          0          4           bias and CMFB start
*   12, 13     1     +0.2, -0.2 0          4           c1_half
*   14, 15     1     0          +0.2, -0.2 4           c2_half
*   16         1/0   0          0          4           hold falls in phi2
*   17 to 20   0     0          0          4 3 6 1     alpha, settling
*   21         0     0          +0.13      1           y near +0.5 V
*   22 to 29   0     0          0          4 3 ...     beta, first run
*   30, 31     0     0          -0.04      7 6         y near -0.5 V
*   32 to 39   0     0          0          4 3 ...     beta, second run
*   40         0     0          0          0
*
* The step of cycle 19 (+5/7, about -0.41 V) sets the settling figures. The
* two runs of alternating +-1/7 start near +-0.25 V per side, and beta comes
* from their difference, so the offset and the error charge drop out.

.option num_threads=1 method=gear reltol=1e-4

* quantizer load with its leaf cells, so that the deck runs whether or not
* they are listed; a second definition of a cell is ignored
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/ladder.spice
.include $ROOT/ip/quantizer.spice

.param ts = 312.5n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vdd    vdd    0  {vdd}
vcm    vcm    0  {vcm}
vrp    vrefp  0  {vrefp}
vrn    vrefn  0  {vrefn}
iib    ib     0  5u
vtap   tapoff 0  0

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

vclk   clks   0  pulse(0 {vdd} {ts/2 - 0.25n} 0.5n 0.5n {ts/2 - 0.5n} {ts})
rclk   clks   clk  50
xclk   vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck clockgen

* ----------------------------------------------------------------------------
* Integrator outputs and hold
* ----------------------------------------------------------------------------

vv1    v1d    0  pwl(0 0 3760n 0 3761n 0.2 4072.5n 0.2 4073.5n -0.2 4385n -0.2 4386n 0)
vv2    v2d    0  pwl(0 0 4385n 0 4386n 0.2 4697.5n 0.2 4698.5n -0.2 5010n -0.2 5011n 0
+                    6572.5n 0 6573.5n 0.13 6885n 0.13 6886n 0
+                    9697.5n 0 9698.5n -0.04 10010n -0.04 10011n 0)
bv1p   v1ps   0  v = {vcm} + v(v1d)/2
bv1n   v1ns   0  v = {vcm} - v(v1d)/2
bv2p   v2ps   0  v = {vcm} + v(v2d)/2
bv2n   v2ns   0  v = {vcm} - v(v2d)/2
r1p    v1ps   v1p  100
r1n    v1ns   v1n  100
r2p    v2ps   v2p  100
r2n    v2ns   v2n  100

vhold  hold   0  pwl(0 {vdd} 5158.25n {vdd} 5158.75n 0)

* ----------------------------------------------------------------------------
* Thermometer code
* ----------------------------------------------------------------------------
* level holds the number of elements high and moves 3 ns after each CLK fall;
* element i follows it over a 0.5 ns edge.

vlev   level  0  pwl(0n 4 5628n 4 5628.5n 3 5940.5n 3 5941n 6 6253n 6 6253.5n 1
+                    6878n 1 6878.5n 4 7190.5n 4 7191n 3 7503n 3 7503.5n 4 7815.5n 4
+                    7816n 3 8128n 3 8128.5n 4 8440.5n 4 8441n 3 8753n 3 8753.5n 4
+                    9065.5n 4 9066n 3 9378n 3 9378.5n 7 9690.5n 7 9691n 6 10003n 6
+                    10003.5n 4 10315.5n 4 10316n 3 10628n 3 10628.5n 4 10940.5n 4
+                    10941n 3 11253n 3 11253.5n 4 11565.5n 4 11566n 3 11878n 3
+                    11878.5n 4 12190.5n 4 12191n 3 12503n 3 12503.5n 0)
bt0    t0     0  v = {vdd}*min(max(v(level) - 0, 0), 1)
bt1    t1     0  v = {vdd}*min(max(v(level) - 1, 0), 1)
bt2    t2     0  v = {vdd}*min(max(v(level) - 2, 0), 1)
bt3    t3     0  v = {vdd}*min(max(v(level) - 3, 0), 1)
bt4    t4     0  v = {vdd}*min(max(v(level) - 4, 0), 1)
bt5    t5     0  v = {vdd}*min(max(v(level) - 5, 0), 1)
bt6    t6     0  v = {vdd}*min(max(v(level) - 6, 0), 1)
btb0   tb0    0  v = {vdd} - v(t0)
btb1   tb1    0  v = {vdd} - v(t1)
btb2   tb2    0  v = {vdd} - v(t2)
btb3   tb3    0  v = {vdd} - v(t3)
btb4   tb4    0  v = {vdd} - v(t4)
btb5   tb5    0  v = {vdd} - v(t5)
btb6   tb6    0  v = {vdd} - v(t6)

* ----------------------------------------------------------------------------
* Adder and quantizer load
* ----------------------------------------------------------------------------

xadd   vdda 0 ib vcm vrefp vrefn v1p v1n v2p v2n t0 t1 t2 t3 t4 t5 t6
+      tb0 tb1 tb2 tb3 tb4 tb5 tb6 yp yn p1 p1b p1e p1eb p2 p2b p2e p2eb hold adder

xq     vdd 0 vrefp vrefn tapoff tapoff yp yn p1 p1b p1e p2 p2b p2e ret
+      ibc0 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6
+      q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 quantizer
ic0    ibc0   0  1u
ic1    ibc1   0  1u
ic2    ibc2   0  1u
ic3    ibc3   0  1u
ic4    ibc4   0  1u
ic5    ibc5   0  1u
ic6    ibc6   0  1u

.control
set noaskquit
save v(yp) v(yn) v(vcm) i(vdda)
tran 0.2n 12.85u 0 1n

* output at the end of each cycle used
let yd = v(yp) - v(yn)
let tsv = 312.5e-9
foreach k 12 13 14 15 16 18 19 20 21 29 30 31 39
  let tk = ($k + 1)*tsv - 3e-9
  meas tran y$k find yd at=$&tk
end

* settling of the cycle 19 step, 0.45 Ts after CLK rise
let tset = 19*tsv + tsv/2 + 0.45*tsv
meas tran yset find yd at=$&tset

* coefficients and retention; a high T must lower y
let c1_half = (y12 - y13)/0.4
let c2_half = (y14 - y15)/0.4
let alpha_step = 7*((y18 - y19) + (y20 - y19))/10
let alpha_step_mv = 1000*alpha_step
let alpha = alpha_step/0.45
let beta = ((y29 - y39)/(y21 - y31))^(1/8)
let signs_ok = (c1_half gt 0)*(c2_half gt 0)*(alpha_step gt 0)
let settle_error_pct = 100*abs(yset - y19)/abs(y19 - y18)

* last time the error leaves the 0.1 % band
let trise = 19*tsv + tsv/2
let tend = 20*tsv - 3e-9
let yerr = 1000*abs(yd - y19)/abs(y19 - y18)
meas tran tsettle when yerr=1 cross=last from=$&trise to=$&tend
let settle_ns = 1e9*(tsettle - trise)
let offset_mv = 1000*y16

* supply current in conversion
meas tran iavg avg i(vdda) from=7u to=12.5u
let current_ua = -1e6*iavg

* largest excursion of yp from VCM, switching transients included
meas tran ypmax max v(yp) from=3u to=12.85u
meas tran ypmin min v(yp) from=3u to=12.85u
let vcmv = mean(v(vcm))
let swing_mv = 1000*max(ypmax - vcmv, vcmv - ypmin)

* output common mode in conversion
meas tran ycm avg v(yp) from=7u to=12.5u
meas tran ycn avg v(yn) from=7u to=12.5u
let cm_error_mv = 1000*((ycm + ycn)/2 - vcmv)

echo "c1_half = $&c1_half"
echo "c2_half = $&c2_half"
echo "alpha_step_mv = $&alpha_step_mv"
echo "alpha = $&alpha"
echo "signs_ok = $&signs_ok"
echo "beta = $&beta"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_ns = $&settle_ns"
echo "offset_mv = $&offset_mv"
echo "swing_mv = $&swing_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "current_ua = $&current_ua"
.endc

.end
