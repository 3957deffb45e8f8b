stability_int2 loop gains of the second integrator, differential and common mode
* ============================================================================
* stability_int2.sp            int2 DM and CMFB phase margins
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
vb0    t0    0  0
vb1    t1    0  0
vb2    t2    0  0
vb3    t3    0  0
vb4    t4    0  0
vb5    t5    0  0

* ----------------------------------------------------------------------------
* Input drive with a slow servo
* ----------------------------------------------------------------------------
* The servo holds v2 at zero in conversion, where C2 gives no DC feedback.
* Its loop closes below 100 Hz, far under every crossover.
eerr   err   0  v2p v2n 1
rlp    err   lp 1k
clp    lp    0  1m
ev1p   v1p   vcm lp 0 -0.5
ev1n   v1n   vcm lp 0 0.5

* ----------------------------------------------------------------------------
* Device under test, loop opened at the OTA outputs
* ----------------------------------------------------------------------------
* Each line carries a series voltage probe (OTA output op/on to network
* v2p/v2n) and a shunt current probe into the network side, for Tian's
* method. The probes are driven one at a time and combined afterwards.
* int2_core is not a library cell, so its file is included here.
.include $ROOT/ip/int2.spice
xdut   vdd vss ib vcm v1p v1n op on v2p v2n vcm vcm rst2 t0 t1 t2 t3 t4 t5 int2_core
vprp   v2p   op   dc 0 ac 0
vprn   v2n   on   dc 0 ac 0
iprp   0     v2p  dc 0 ac 0
iprn   0     v2n  dc 0 ac 0

* adder sampling capacitors
cadp   v2p   vcm  0.3p
cadn   v2n   vcm  0.3p

.control
save v(op) v(on) v(v2p) v(v2n) v(vdd) i(vprp) i(vprn)
set worst_dm = 1000
set worst_cm = 1000

op
let vhigh = v(vdd)
set vh = $&vhigh

foreach index 1 2 3 4

  * case settings
  if $index = 1
    set case = conv_code0
    set rst = 0
    set bits = 0
  end
  if $index = 2
    set case = conv_code62
    set rst = 0
    set bits = $vh
  end
  if $index = 3
    set case = reset_code0
    set rst = $vh
    set bits = 0
  end
  if $index = 4
    set case = reset_code62
    set rst = $vh
    set bits = $vh
  end
  alter vrst dc = $rst
  alter vb1 dc = $bits
  alter vb2 dc = $bits
  alter vb3 dc = $bits
  alter vb4 dc = $bits
  alter vb5 dc = $bits

  * four injections
  alter vprp acmag = 1
  ac dec 20 10 1g
  set pvp = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 1
  ac dec 20 10 1g
  set pvn = $curplot
  alter vprn acmag = 0
  alter iprp acmag = 1
  ac dec 20 10 1g
  set pip = $curplot
  alter iprp acmag = 0
  alter iprn acmag = 1
  ac dec 20 10 1g
  set pin = $curplot
  alter iprn acmag = 0

  * return ratios, DM from the difference and CM from the sum
  let ap_dm = {$pvp}.v(op) - {$pvn}.v(op)
  let an_dm = {$pvp}.v(on) - {$pvn}.v(on)
  let bp_dm = {$pvp}.v(v2p) - {$pvn}.v(v2p)
  let bn_dm = {$pvp}.v(v2n) - {$pvn}.v(v2n)
  let tv_dm = -(ap_dm - an_dm)/(bp_dm - bn_dm)
  let ap_cm = {$pvp}.v(op) + {$pvn}.v(op)
  let an_cm = {$pvp}.v(on) + {$pvn}.v(on)
  let bp_cm = {$pvp}.v(v2p) + {$pvn}.v(v2p)
  let bn_cm = {$pvp}.v(v2n) + {$pvn}.v(v2n)
  let tv_cm = -(ap_cm + an_cm)/(bp_cm + bn_cm)

  * current from the OTA side into the network node
  let xp_ip = -{$pip}.i(vprp)
  let xn_ip = -{$pip}.i(vprn)
  let xp_in = -{$pin}.i(vprp)
  let xn_in = -{$pin}.i(vprn)
  let ix_dm = (xp_ip - xp_in) - (xn_ip - xn_in)
  let iy_dm = ix_dm + 2
  let ti_dm = -ix_dm/iy_dm
  let ix_cm = (xp_ip + xp_in) + (xn_ip + xn_in)
  let iy_cm = ix_cm + 2
  let ti_cm = -ix_cm/iy_cm

  let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
  let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

  * phase margin at the last unity crossing
  foreach mode dm cm
    let tl = t_$mode
    let tmag = mag(tl)
    let tph = 180*cph(tl)/pi
    let n = length(tmag)
    let fu = -1
    let pm = -1000
    let k = 1
    while k < n
      if tmag[k-1] >= 1
        if tmag[k] < 1
          let x = ln(tmag[k-1])/(ln(tmag[k-1]) - ln(tmag[k]))
          let fu = exp(ln(real(frequency[k-1])) + x*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
          let phu = tph[k-1] + x*(tph[k] - tph[k-1])
          let pm = phu - 360*floor(phu/360) - 180
        end
      end
      let k = k + 1
    end
    let fmhz = fu/1e6
    echo "pm_{$mode}_{$case}_deg = $&pm"
    echo "fu_{$mode}_{$case}_mhz = $&fmhz"
    let pm_$mode = pm
  end
  if pm_dm < $worst_dm
    set worst_dm = $&pm_dm
  end
  if pm_cm < $worst_cm
    set worst_cm = $&pm_cm
  end
end

echo "pm_int2_dm_deg = $worst_dm"
echo "pm_int2_cm_deg = $worst_cm"
.endc

.end
