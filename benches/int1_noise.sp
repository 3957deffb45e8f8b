int1_noise input-referred noise of int1 with the DAC and its loads
* ============================================================================
* int1_noise.sp                first-integrator input-referred noise
* ============================================================================
* The noise at v1 is referred to the differential input and integrated over
* the 100 Hz to 50 kHz band, at trim code 25. The DAC, the resonator and the
* int2 inputs add their own resistor noise. A servo on the input, open above a
* microhertz, holds the operating point.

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
noise v(v1p,v1n) vid dec 50 100 50k
setplot noise2
let vn_uv = inoise_total*1e6
echo "vn_uv = $&vn_uv"
setplot noise1
* 50 points per decade from 100 Hz, so 1 kHz and 10 kHz are points 50 and 100
let nv_1k  = inoise_spectrum[50]*1e9
let nv_10k = inoise_spectrum[100]*1e9
echo "density_1k_nv = $&nv_1k"
echo "density_10k_nv = $&nv_10k"
.endc

.end
