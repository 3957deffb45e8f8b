ota1 open-loop gain of the first OTA inside int1, with the DAC and loads
* ============================================================================
* ota1.sp                      first OTA gain and unity-gain bandwidth
* ============================================================================
* The gain is v1 over the summing-node voltage, both differential, with the
* integrator working at trim code 25. A servo on the input, open above a
* microhertz, holds the operating point.
*
* Above a few MHz the bank couples the summing node straight to v1, and the
* ratio flattens out near 0 dB instead of crossing it. The unity-gain
* frequency is therefore taken as gain times frequency at 1 MHz, where the
* response still falls at 20 dB per decade.

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    vcm    0  {vcm}
vrp    vrefp  0  {vrefp}
vrn    vrefn  0  {vrefn}
iib    ib     0  5u

* ----------------------------------------------------------------------------
* Input and controls
* ----------------------------------------------------------------------------

vid    vs     vd   dc 0 ac 1
evp    vinp   vcm  vs 0  0.5
evn    vinn   vcm  vs 0 -0.5

* DC servo on the differential input, open above a microhertz
evd    vd0    0    v1n v1p 1
lsv    vd0    vd   1e12
csv    vd     0    1

vlo    lo     0  0
vhi    hi     0  {vdd}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 ib vcm vinp vinn sump sumn v1p v1n lo lo hi lo lo hi hi lo int1

* DAC at 3 of 7, force lines low
xdac   vdd 0 vrefp vrefn hi hi hi lo lo lo lo lo lo lo hi hi hi hi lo lo sump sumn dac

* resonator resistors of int2, its outputs held at VCM
xrrp0  sump   rr1    0  sky130_fd_pr__res_high_po w=0.69 l=570
xrrp1  rr1    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=570
xrrn0  sumn   rr2    0  sky130_fd_pr__res_high_po w=0.69 l=570
xrrn1  rr2    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=570

* int2 inputs, 160 kOhm to its virtual ground
xl2p   v1p    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=320
xl2n   v1n    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=320

* adder sampling capacitors
xcap   v1p    vcm       sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcan   v1n    vcm       sky130_fd_pr__cap_mim_m3_1 w=10 l=10


.control
save v(v1p) v(v1n) v(sump) v(sumn) i(vdd)
op
let idd = -i(vdd)*1e6
let v1cm = (v(v1p)+v(v1n))/2
echo "supply_ua = $&idd"
echo "v1_cm = $&v1cm"

ac dec 40 1 100meg
let a   = (v(v1p)-v(v1n))/(v(sump)-v(sumn))
let adb = db(a)
let g10 = -1
let g1m = -1
meas ac g10 find adb at=10
meas ac g1m find adb at=1e6
let gain_db = g10
let ugb_mhz = 10^(g1m/20)
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
.endc

.end
