stability_int1 loop gain of int1, differential and common-mode, conversion and reset
* ============================================================================
* stability_int1.sp            int1 loop gains by Tian's method
* ============================================================================
* Both loops are opened at the OTA outputs of int1_core, where a series
* voltage source and a shunt current source sit on each side. Equal signs on
* the two sides give the common-mode loop, opposite signs the differential
* one, and the p side is read as the half circuit. With v the load-side
* voltage and i the current towards the load in the voltage run, and u the
* load-side voltage in the current run, T = -(v^2 + u*i - v)/(v^2 + u*i).
* The first integrator has no DC feedback in conversion, so a servo on the
* differential input holds the operating point; it is open above a microhertz.

.option num_threads=1
.include $ROOT/ip/int1.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    vcm    0  {vcm}
vrp    vrefp  0  {vrefp}
vrn    vrefn  0  {vrefn}
iib    ib     0  5u

* ----------------------------------------------------------------------------
* Inputs and controls
* ----------------------------------------------------------------------------

evp    vinp   vcm  vd 0  0.5
evn    vinn   vcm  vd 0 -0.5

* DC servo on the differential input, open above a microhertz
evd    vd0    0    v1n v1p 1
lsv    vd0    vd   1e12
csv    vd     0    1
vlo    lo     0  0
vhi    hi     0  {vdd}
vrst   rst1   0  0
vt0    t0     0  0
vt1    t1     0  0
vt2    t2     0  0
vt3    t3     0  0
vt4    t4     0  0
vt5    t5     0  0

* ----------------------------------------------------------------------------
* Device under test and loop opening
* ----------------------------------------------------------------------------

xdut   vdd 0 ib vcm vinp vinn sump sumn op on v1p v1n lo rst1 t0 t1 t2 t3 t4 t5 int1_core

vbp    v1p    op   dc 0 ac 0
vbn    v1n    on   dc 0 ac 0
ibp    0      v1p  dc 0 ac 0
ibn    0      v1n  dc 0 ac 0


* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* DAC at 3 of 7, force lines low
xdac   vdd 0 vrefp vrefn hi hi hi lo lo lo lo lo lo lo hi hi hi hi lo lo sump sumn dac

* resonator resistors of int2, its outputs held at VCM
xrrp0  sump   rr1    0  sky130_fd_pr__res_high_po w=0.69 l=570
xrrp1  rr1    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=570
xrrn0  sumn   rr2    0  sky130_fd_pr__res_high_po w=0.69 l=570
xrrn1  rr2    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=570

* int2 inputs and adder sampling capacitors
xl2p   v1p    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=320
xl2n   v1n    vcm    0  sky130_fd_pr__res_high_po w=0.69 l=320
xcap   v1p    vcm       sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcan   v1n    vcm       sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
save v(v1p) i(vbp) v(hi)
set worst_dm = 180
set worst_cm = 180
op
let vdd_level = v(hi)
set vddv = $&vdd_level

foreach reset 0 1
  set mode = conv
  alter vrst dc = 0
  if $reset > 0
    set mode = reset
    alter vrst dc = $vddv
  end

  foreach code 0 62
    let bit = 0
    let rest = $code
    while bit < 6
      set level = 0
      if rest % 2 > 0.5
        set level = $vddv
      end
      alter vt$&bit dc = $level
      let rest = floor(rest/2)
      let bit = bit + 1
    end

    foreach sign -1 1
      set loop = cm
      if $sign < 0
        set loop = dm
      end

      * voltage run
      alter @vbp[acmag] = 1
      alter @vbn[acmag] = $sign
      alter @ibp[acmag] = 0
      alter @ibn[acmag] = 0
      ac dec 20 10 1g
      set run = $curplot
      let vv = v(v1p)
      let iv = -i(vbp)

      * current run
      alter @vbp[acmag] = 0
      alter @vbn[acmag] = 0
      alter @ibp[acmag] = 1
      alter @ibn[acmag] = $sign
      ac dec 20 10 1g
      let uu = v(v1p)
      let vv = {$run}.vv
      let iv = {$run}.iv

      let tl  = -(vv*vv + uu*iv - vv)/(vv*vv + uu*iv)
      let tdb = db(tl)
      let tph = 180/pi*cph(tl)
      let fc  = -1
      let phc = 0
      meas ac fc  when tdb=0 cross=last
      meas ac phc find tph when tdb=0 cross=last
      let pm = 180 + phc
      while pm > 180
        let pm = pm - 360
      end
      while pm < -180
        let pm = pm + 360
      end
      if fc < 0
        let pm = 0
      end
      let fmhz = fc/1e6
      echo "pm_int1_{$loop}_{$mode}_c{$code}_deg = $&pm"
      echo "fc_int1_{$loop}_{$mode}_c{$code}_mhz = $&fmhz"
      if $sign < 0
        if pm < $worst_dm
          set worst_dm = $&pm
        end
      else
        if pm < $worst_cm
          set worst_cm = $&pm
        end
      end
      destroy all
    end
  end
end

echo "pm_int1_dm_deg = $worst_dm"
echo "pm_int1_cm_deg = $worst_cm"
.endc

.end
