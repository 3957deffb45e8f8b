int1_offset untrimmed input-referred offset of int1, one mismatch sample
* ============================================================================
* int1_offset.sp               first-integrator input offset
* ============================================================================
* An ideal servo drives the differential input with minus v1, so that at DC
* the input settles where the integrator stops drifting. The offset is the
* negative of that input. Ideal resistors stand for the DAC lines at mid code
* (seven 280 kOhm in parallel) and the resonator, so that the summing node
* has its working conductance but no DAC imbalance.

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    vcm    0  {vcm}
iib    ib     0  5u

* ----------------------------------------------------------------------------
* Servo and controls
* ----------------------------------------------------------------------------

evd    vd     0    v1n v1p 1
evp    vinp   vcm  vd 0  0.5
evn    vinn   vcm  vd 0 -0.5

vlo    lo     0  0
vhi    hi     0  {vdd}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 ib vcm vinp vinn sump sumn v1p v1n lo lo hi lo lo hi hi lo int1

rdacp  sump   vcm  40k
rdacn  sumn   vcm  40k
rresp  sump   vcm  690k
rresn  sumn   vcm  690k
rl2p   v1p    vcm  160k
rl2n   v1n    vcm  160k

.control
op
let offset_mv = -1000*v(vd)
let v1cm = (v(v1p)+v(v1n))/2
echo "offset_mv = $&offset_mv"
echo "v1_cm = $&v1cm"
.endc

.end
