comparator_check threshold, decision time and current of the quantizer comparator
* ============================================================================
* comparator_check.sp         comparator threshold and decision bench
* ============================================================================

.option num_threads=1
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Test settings
* ----------------------------------------------------------------------------
* Each run holds (yp - yn) at ystart until t0, steps to ya and ramps to yb over
* ncyc cycles. Decisions fall at k*Ts + 156.75 ns.
.param ts     = 312.5n
.param ncyc   = 32
.param thr    = 0
.param ystart = -16m
.param ya     = -16m
.param yb     = 16m
.param t0     = {2*ts - 50n}
.param t1     = {t0 + 1n + ncyc*ts}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vss    vss  0  0
iib    ib   0  1u

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
* Edges are 0.2 ns wide and centred on the nominal times, in the clock
* generator's order. The run starts in phi1, so the auto-zero switches give
* the input nodes a DC path. The strobe is p2b.
vp1e   p1e   0  pulse({vdd} 0 {0.5n-0.1n}    0.2n 0.2n {157.25n-0.2n} {ts})
vp1b   p1b   0  pulse(0 {vdd} {1n-0.1n}      0.2n 0.2n {157.25n-0.2n} {ts})
vp1    p1    0  pulse({vdd} 0 {1.2n-0.1n}    0.2n 0.2n {157.25n-0.2n} {ts})
vp2e   p2e   0  pulse(0 {vdd} {1.5n-0.1n}    0.2n 0.2n {154.75n-0.2n} {ts})
vp2b   p2b   0  pulse({vdd} 0 {2n-0.1n}      0.2n 0.2n {154.75n-0.2n} {ts})
vp2    p2    0  pulse(0 {vdd} {2.5n-0.1n}    0.2n 0.2n {154.75n-0.2n} {ts})
vret   ret   0  pulse(0 {vdd} {161.75n-0.1n} 0.2n 0.2n {151.75n-0.2n} {ts})

* ----------------------------------------------------------------------------
* Tap and adder sources
* ----------------------------------------------------------------------------
vtp    tps   0  {vcm + thr/2}
vtn    tns   0  {vcm - thr/2}
rtp    tps   tp  5k
rtn    tns   tn  5k

vyp    yps   0  pwl(0 {vcm+(thr+ystart)/2} {t0} {vcm+(thr+ystart)/2}
+                   {t0+1n} {vcm+(thr+ya)/2} {t1} {vcm+(thr+yb)/2})
vyn    yns   0  pwl(0 {vcm-(thr+ystart)/2} {t0} {vcm-(thr+ystart)/2}
+                   {t0+1n} {vcm-(thr+ya)/2} {t1} {vcm-(thr+yb)/2})
ryp    yps   yp  2k
ryn    yns   yn  2k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdd vss ib yp yn tp tn p1e p1 p1b p2e p2 p2b p2b ret q qb comparator

* DAC driver and adder switch gates plus wire
cq     q     0  50f
cqb    qb    0  50f

.control
let tsv    = 312.5e-9
let ncycv  = 32
let t0v    = 2*tsv - 50e-9
set worst  = 0
set isum   = 0
set nrun   = 0

* threshold ramps, 1 mV per cycle around each tap
foreach tap 0 0.257 -0.472 0.472
  alterparam thr = $tap
  alterparam ystart = -16m
  alterparam ya = -16m
  alterparam yb = 16m
  reset
  tran 2n 10.7u
  let vmid  = mean(v(vdd))/2
  let y0max = -1
  let y1min = 1
  let k = 2
  while k < ncycv + 2
    let tk = k*tsv + 156.75e-9
    let yk = -16e-3 + 32e-3*(tk - t0v - 1e-9)/(ncycv*tsv)
    let tsample = tk + 100e-9
    let qk = -1
    meas tran qk find v(q) at=$&tsample
    if qk < -0.5
      echo "measure of q failed at $&tsample"
    end
    if qk > vmid
      if yk < y1min
        let y1min = yk
      end
    else
      if yk > y0max
        let y0max = yk
      end
    end
    let k = k + 1
  end
  let err = 1e3*(y0max + y1min)/2
  if y0max < -0.5
    let err = 16
  end
  if y1min > 0.5
    let err = 16
  end
  echo "tap $tap V: threshold error $&err mV (last 0 at $&y0max, first 1 at $&y1min)"
  let abserr = abs(err)
  if abserr > $worst
    set worst = $&abserr
  end
  meas tran iavg avg i(vdd) from=$&t0v to=10.6e-6
  let isum = $isum - 1e6*iavg
  set isum = $&isum
  let nrun = $nrun + 1
  set nrun = $&nrun
end
let current = $isum/$nrun
set current = $&current

* decision time at 1 mV overdrive, both polarities, after an opposite decision
set dworst = 0
foreach tap 0 0.472
  foreach case 1 2
    alterparam thr = $tap
    if $case = 1
      alterparam ystart = -50m
      alterparam ya = 1m
      alterparam yb = 1m
    else
      alterparam ystart = 50m
      alterparam ya = -1m
      alterparam yb = -1m
    end
    reset
    tran 0.5n 1.1u
    let vmid = mean(v(vdd))/2
    let tl = 2*tsv + 156.75e-9
    let tq = -1
    if $case = 1
      meas tran tq when v(q)=$&vmid rise=1 from=$&tl
    else
      meas tran tq when v(qb)=$&vmid rise=1 from=$&tl
    end
    let dt = 1e9*(tq - tl)
    if tq < 0
      let dt = 1e3
    end
    echo "tap $tap V, case $case: output $&dt ns after lat"
    if dt > $dworst
      set dworst = $&dt
    end
  end
end

echo "threshold_error_mv = $worst"
echo "decision_ns = $dworst"
echo "current_ua = $current"
.endc

.end
