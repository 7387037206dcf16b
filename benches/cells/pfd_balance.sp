* pfd and pump: net charge per cycle against input offset, and the offset where it vanishes
.include corner.spice
.include cells.spice

.param level=0.6
.param offset=0

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vhigh high 0 {vlogic}

* tail bias as in the line at 150 uA
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* converter-like inputs, 30 ps edges through 200 Ohm, fb late by offset
vref ref_source 0 pulse(0 {vlogic} 0.1n 30p 30p 470p 1n)
rref ref_source ref 200
vfb fb_source 0 pulse(0 {vlogic} {1.1n+offset} 30p 30p 470p 1n)
rfb fb_source fb 200
xpfd ref fb high up upb dn dnb vddl 0 pfd

* lock_detect loads up and dn as in the loop
vp12 p12 0 0
xlock ref p12 fb up dn slow fast vddl 0 lock_detect

* pump on a held control, and two held on for Icp
vlock lock 0 {level}
xpump up upb dn dnb lock vtail vddl 0 pump
vctl ctl 0 {level}
vsenseup ctl ctlup 0
vsensedn ctl ctldn 0
xholdup high 0 0 high ctlup vtail vddl 0 pump
xholddn 0 high high 0 ctldn vtail vddl 0 pump

.nodeset v(up)=0 v(dn)=0 v(upb)={vlogic} v(dnb)={vlogic}

.control
let failures = 0
foreach control 0.45 0.6 0.75
  let charges = vector(3)
  let shifts = vector(3)
  let index = 0
  foreach case -10p 0 10p
    alterparam level=$control
    alterparam offset=$case
    reset
    tran 1p 9n 0 1p
    let charge = 0
    let iup = 0
    let idn = 0
    meas tran charge integ i(vlock) from=4.9n to=8.9n
    meas tran iup avg i(vsenseup) from=4.9n to=8.9n
    meas tran idn avg i(vsensedn) from=4.9n to=8.9n
    * charge into vctl per cycle, positive for UP
    let charges[index] = charge*1e15/4
    let shifts[index] = $case*1e12
    let index = index + 1
  end
  * net charge is close to linear over +-10 ps
  let slope = (charges[2] - charges[0])/(shifts[2] - shifts[0])
  let zero_ps = -charges[1]/slope
  let slope_ua = slope*1e3
  let icp_ua = (idn - iup)*1e6/2
  let gain = slope_ua/icp_ua
  let q_early = charges[0]
  let q_zero = charges[1]
  let q_late = charges[2]
  echo "vctl $control: q_fc at -10/0/+10 ps = $&q_early $&q_zero $&q_late"
  echo "  icp_ua = $&icp_ua gain = $&gain balance_ps = $&zero_ps (fb offset that zeroes the charge)"
  if icp_ua < 50 or gain < 0.8 or gain > 1.5
    echo "  pump current or detector gain out of range"
    let failures = failures + 1
  end
  if abs(zero_ps) > 3
    echo "  balance outside +-3 ps"
    let failures = failures + 1
  end
end
if failures > 0
  echo "pfd_balance deck: $&failures checks failed"
end
.endc
.end
