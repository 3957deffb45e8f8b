int1_reach time constant of the drawn int1 core at both ends of the bank
* ============================================================================
* int1_reach.sp                int1 RC at trim codes 0 and 63
* ============================================================================
* Two cores, one at each end of the bank, integrate the same input at 10 kHz
* with the loads of the loop. Their time constants against the nominal
* 38.0 kOhm times 14.0 pF give the code that the calibration must load, and
* its distance from the nearer end of the bank.

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    vcm    0  {vcm}
iiba   iba    0  5u
iibb   ibb    0  5u
vlo    lo     0  0
vhi    hi     0  {vdd}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

vid    vs     0    dc 0 ac 1
evpa   vinpa  vcm  vs vda  0.5
evna   vinna  vcm  vs vda -0.5
evpb   vinpb  vcm  vs vdb  0.5
evnb   vinnb  vcm  vs vdb -0.5

* DC servos on the inputs, open above a microhertz
eda    vda0   0    v1na v1pa 1
lsa    vda0   vda  1e12
csa    vda    0    1
edb    vdb0   0    v1nb v1pb 1
lsb    vdb0   vdb  1e12
csb    vdb    0    1

* Without a start near VCM, the slow-cold extraction settles with the pair
* cut off and both servos at their limits.
.nodeset v(v1pa)={vcm} v(v1na)={vcm} v(v1pb)={vcm} v(v1nb)={vcm}
+        v(sumpa)={vcm} v(sumna)={vcm} v(sumpb)={vcm} v(sumnb)={vcm}

* ----------------------------------------------------------------------------
* Cores at codes 0 and 63
* ----------------------------------------------------------------------------

xa     vdd 0 iba vcm vinpa vinna sumpa sumna v1pa v1na v1pa v1na lo lo
+      lo lo lo lo lo lo int1_core
xb     vdd 0 ibb vcm vinpb vinnb sumpb sumnb v1pb v1nb v1pb v1nb lo lo
+      hi hi hi hi hi hi int1_core

* ----------------------------------------------------------------------------
* Loads of each core
* ----------------------------------------------------------------------------
* DAC, seven 280 kOhm elements a side with their drivers at AC ground
xdpa   sumpa  vcm  0  sky130_fd_pr__res_high_po w=5.73 l=705
xdna   sumna  vcm  0  sky130_fd_pr__res_high_po w=5.73 l=705
xdpb   sumpb  vcm  0  sky130_fd_pr__res_high_po w=5.73 l=705
xdnb   sumnb  vcm  0  sky130_fd_pr__res_high_po w=5.73 l=705

* resonator resistors of int2, its outputs held at VCM
xrpa   sumpa  vcm  0  sky130_fd_pr__res_high_po w=0.69 l=1140
xrna   sumna  vcm  0  sky130_fd_pr__res_high_po w=0.69 l=1140
xrpb   sumpb  vcm  0  sky130_fd_pr__res_high_po w=0.69 l=1140
xrnb   sumnb  vcm  0  sky130_fd_pr__res_high_po w=0.69 l=1140

* int2 inputs, 160 kOhm to its virtual ground
xlpa   v1pa   vcm  0  sky130_fd_pr__res_high_po w=0.69 l=320
xlna   v1na   vcm  0  sky130_fd_pr__res_high_po w=0.69 l=320
xlpb   v1pb   vcm  0  sky130_fd_pr__res_high_po w=0.69 l=320
xlnb   v1nb   vcm  0  sky130_fd_pr__res_high_po w=0.69 l=320

* adder sampling capacitors
xcpa   v1pa   vcm     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcna   v1na   vcm     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpb   v1pb   vcm     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcnb   v1nb   vcm     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
save v(v1pa) v(v1na) v(v1pb) v(v1nb) v(vinpa) v(vinna) v(vinpb) v(vinnb)
op
ac lin 1 10k 10k
let ha = abs((v(v1pa) - v(v1na))/(v(vinpa) - v(vinna)))
let hb = abs((v(v1pb) - v(v1nb))/(v(vinpb) - v(vinnb)))
let tau_low  = 1/(2*pi*10e3*ha)
let tau_high = 1/(2*pi*10e3*hb)
let tau_nominal = 38.0e3*14.0e-12
let code = 63*(tau_nominal - tau_low)/(tau_high - tau_low)
let low_pct  = 100*(tau_low/tau_nominal - 1)
let high_pct = 100*(tau_high/tau_nominal - 1)
let headroom = (code lt 31.5)*code + (code ge 31.5)*(63 - code)
echo "rc_code0_pct = $&low_pct"
echo "rc_code63_pct = $&high_pct"
echo "target_code = $&code"
echo "headroom_codes = $&headroom"
.endc

.end
