ota2 open-loop gain, bandwidth and time constant of the second integrator
* ============================================================================
* ota2.sp                      int2 OTA gain, GBW and RC at code 25
* ============================================================================

.option num_threads=1

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vss    vss   0  0
vcm    vcm   0  {vcm}
iib    ib    0  5u
vrst   rst2  0  0

* trim code 25
vb0    t0    0  {vdd}
vb1    t1    0  0
vb2    t2    0  0
vb3    t3    0  {vdd}
vb4    t4    0  {vdd}
vb5    t5    0  0

* ----------------------------------------------------------------------------
* Input drive with a slow servo
* ----------------------------------------------------------------------------
* The integrator has no DC feedback of its own. A servo with a 0.16 Hz pole
* steers v1 to hold v2 at zero, so that offsets of any mismatch sample do not
* saturate the output. Every figure is a ratio of the DUT's own node voltages,
* so the servo never enters a result.
eerr   err   0  v2p v2n 1
rlp    err   lp 1k
clp    lp    0  1m
vap    ap    0  dc {vcm} ac 0.5
van    an    0  dc {vcm} ac 0.5 180
ev1p   v1p   ap lp 0 -0.5
ev1n   v1n   an lp 0 0.5

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
* The resonator far ends sit on VCM in place of int1's summing nodes.
xdut   vdd vss ib vcm v1p v1n v2p v2n vcm vcm rst2 t0 t1 t2 t3 t4 t5 int2

* adder sampling capacitors
cadp   v2p   vcm  0.3p
cadn   v2n   vcm  0.3p

.control
* C2nom is 14.0 pF, about 161 units of 86.9 fF, the 6.44 um MIM square; the time
* constant is held against 160 kOhm times C2nom, the loop's nominal
let r2nom = 160e3
let c2nom = 14.0e-12

save v(v2p) v(v2n) v(v1p) v(v1n) v(vcm) xdut.xcore.s2p xdut.xcore.s2n i(vdd)
op
let ocm = 1e3*((v(v2p) + v(v2n))/2 - v(vcm))
echo "output_cm_offset_mv = $&ocm"
let idd = -1e6*i(vdd)
echo "supply_ua = $&idd"

* open-loop gain from the summing nodes to the outputs
* The loop stays closed. The ratio of the outputs to the summing nodes is the
* OTA's own gain with every load in place.
ac dec 20 1 1g
let a = (v(v2p) - v(v2n))/(v(xdut.xcore.s2p) - v(xdut.xcore.s2n))
let amag = mag(a)
let gain = db(amag[0])
let n = length(amag)
let fu = -1
let k = 1
while k < n
  if amag[k-1] >= 1
    if amag[k] < 1
      let f0 = real(frequency[k-1])
      let f1 = real(frequency[k])
      let x = ln(amag[k-1])/(ln(amag[k-1]) - ln(amag[k]))
      let fu = exp(ln(f0) + x*(ln(f1) - ln(f0)))
    end
  end
  let k = k + 1
end
let gbw = fu/1e6
if fu < 0
  echo "unity-gain crossing not found"
  let gbw = 0
end
echo "gain_db = $&gain"
echo "gbw_mhz = $&gbw"

* integrator time constant from its gain at 10 kHz
ac lin 1 10k 10k
let h = mag((v(v2p) - v(v2n))/(v(v1p) - v(v1n)))
let tau = 1/(2*pi*10e3*h)
let rcerr = 100*(tau/(r2nom*c2nom) - 1)
echo "rc2_error_pct = $&rcerr"
.endc

.end
