stability_adder loop gain of the adder in its transfer phase
* ============================================================================
* stability_adder.sp           adder loop gains in the transfer phase
* ============================================================================
* Middlebrook's double injection, with the cut placed on the capacitors that
* close each loop: the feedback capacitors for the differential loop and the
* sense capacitors for the CMFB. A voltage source in series with a capacitor
* C equals a current s*C*vz across it, so the series injection is a current
* copied from the auxiliary capacitor caux. Inductors close the loops at DC
* only, because the switched-capacitor nodes have no DC path of their own.

.option num_threads=1

* quantizer load with its leaf cells, so that the deck runs whether or not
* they are listed; a second definition of a cell is ignored
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/ladder.spice
.include $ROOT/ip/quantizer.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    vcm    0  {vcm}
vrp    vrefp  0  {vrefp}
vrn    vrefn  0  {vrefn}
iib    ib     0  5u

* ----------------------------------------------------------------------------
* Phases held in phi2
* ----------------------------------------------------------------------------

vp1    p1     0  0
vp1b   p1b    0  {vdd}
vp1e   p1e    0  0
vp1eb  p1eb   0  {vdd}
vp2    p2     0  {vdd}
vp2b   p2b    0  0
vp2e   p2e    0  {vdd}
vp2eb  p2eb   0  0
vret   ret    0  0
vhold  hold   0  0
vtap   tapoff 0  0
vth    thi    0  {vdd}
vtl    tlo    0  0

* ----------------------------------------------------------------------------
* Adder and quantizer load
* ----------------------------------------------------------------------------

xadd   vdd 0 ib vcm vrefp vrefn vcm vcm vcm vcm thi thi thi thi tlo tlo tlo
+      tlo tlo tlo thi thi thi thi yp yn p1 p1b p1e p1eb p2 p2b p2e p2eb hold adder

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

* ----------------------------------------------------------------------------
* DC closure
* ----------------------------------------------------------------------------
* The comparator inputs are auto-zeroed at DC, the adder inputs follow its
* outputs and an ideal loop holds the output common mode at VCM. The
* nodesets keep the operating point away from a solution with the bias off.
* The loop's drive is clamped to the rails, because a mismatch sample at
* ss_hot otherwise settled with vbn at -0.73 V and the CMFB gate at -47 V.

lfp    yp       xadd.vgp  1e9
lfn    yn       xadd.vgn  1e9
ecm    cmset    0  value={min(max(v(xadd.vbn) + 100*((v(yp) + v(yn))/2 - v(vcm)), 0), v(vdd))}
lcm    cmset    xadd.cm   1e9
.nodeset v(ib)=0.5 v(xadd.vbn)=0.75 v(xadd.cm)=0.75 v(yp)=0.9 v(yn)=0.9
+        v(xadd.vgp)=0.9 v(xadd.vgn)=0.9

laz0p  xq.xc0.gp  xq.xc0.dp  1e9
laz0n  xq.xc0.gn  xq.xc0.dn  1e9
laz1p  xq.xc1.gp  xq.xc1.dp  1e9
laz1n  xq.xc1.gn  xq.xc1.dn  1e9
laz2p  xq.xc2.gp  xq.xc2.dp  1e9
laz2n  xq.xc2.gn  xq.xc2.dn  1e9
laz3p  xq.xc3.gp  xq.xc3.dp  1e9
laz3n  xq.xc3.gn  xq.xc3.dn  1e9
laz4p  xq.xc4.gp  xq.xc4.dp  1e9
laz4n  xq.xc4.gn  xq.xc4.dn  1e9
laz5p  xq.xc5.gp  xq.xc5.dp  1e9
laz5n  xq.xc5.gn  xq.xc5.dn  1e9
laz6p  xq.xc6.gp  xq.xc6.dp  1e9
laz6n  xq.xc6.gn  xq.xc6.dn  1e9

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------

* differential: +vz in series with the p-side feedback capacitors, -vz on n
vzd    zd     0     dc 0 ac 0
vmd    zd     zdc   0
cauxd  zdc    0     1p
fdp    yp       xadd.vgp  vmd  1
fdn    xadd.vgn yn        vmd  1
izp    0      yp    dc 0 ac 0
izn    yn     0     dc 0 ac 0

* common mode: +vz in series with both sense capacitors
vzc    zc     0     dc 0 ac 0
vmc    zc     zcc   0
cauxc  zcc    0     1p
fcp    yp     xadd.cm   vmc  1
fcn    yn     xadd.cm   vmc  1
icp    0      yp    dc 0 ac 0
icn    0      yn    dc 0 ac 0

.control
set noaskquit
op
* CF is 33 equal cells per side, as in ip/adder.spice
let cfb = 33*@c.xadd.xcfp0.c1[capacitance]
let csense = @c.xadd.xccp.c1[capacitance]
set cfb = $&cfb
set csense = $&csense
alter cauxd = $cfb
alter cauxc = $csense

* differential, voltage then current
alter vzd acmag=1
ac dec 20 1k 10g
alter vzd acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 20 1k 10g
alter izp acmag=0
alter izn acmag=0

* common mode, voltage then current
alter vzc acmag=1
ac dec 20 1k 10g
alter vzc acmag=0
alter icp acmag=1
alter icn acmag=1
ac dec 20 1k 10g

* Tv = -v(return)/v(forward) with the voltage injected, Ti = -i(return)/i(forward)
* with the current injected, T = (Tv*Ti - 1)/(Tv + Ti + 2)
let s    = j(2*pi*ac1.frequency)
let vn   = ac1.v(yp) - ac1.v(yn)
let tv   = -vn/(vn + 2)
let ig   = s*$cfb*((ac2.v(yp) - ac2.v(xadd.vgp)) - (ac2.v(yn) - ac2.v(xadd.vgn)))
let ti   = -(ig - 2)/ig
let tdm  = (tv*ti - 1)/(tv + ti + 2)
let vc   = (ac3.v(yp) + ac3.v(yn))/2
let tvc  = -vc/(vc + 1)
let igc  = s*$csense*((ac4.v(yp) - ac4.v(xadd.cm)) + (ac4.v(yn) - ac4.v(xadd.cm)))
let tic  = -(igc - 2)/igc
let tcm  = (tvc*tic - 1)/(tvc + tic + 2)

* crossover and margin
let dm_db  = db(tdm)
let dm_ph  = 180/pi*cph(tdm)
let cm_db  = db(tcm)
let cm_ph  = 180/pi*cph(tcm)
let dm_10k = dm_db[20]
let cm_10k = cm_db[20]
meas ac fu_dm when dm_db=0 fall=1
meas ac ph_dm find dm_ph at=fu_dm
meas ac fu_cm when cm_db=0 fall=1
meas ac ph_cm find cm_ph at=fu_cm
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
let fu_dm_mhz = fu_dm/1e6
let fu_cm_mhz = fu_cm/1e6
echo "loop_dm_10k_db = $&dm_10k"
echo "ugb_adder_dm_mhz = $&fu_dm_mhz"
echo "pm_adder_dm_deg = $&pm_dm"
echo "loop_cm_10k_db = $&cm_10k"
echo "ugb_adder_cm_mhz = $&fu_cm_mhz"
echo "pm_adder_cm_deg = $&pm_cm"
.endc

.end
