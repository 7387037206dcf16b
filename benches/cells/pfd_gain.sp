* pfd and pump: gain at 5 ps and at 100 ps of error, as charge and as pulse widths
.include corner.spice
.include cells.spice

.param level=0.6
.param offset=0
.include case.spice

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
let half = 0
let charges = vector(4)
let widths = vector(4)
let errors = vector(4)
let index = 0

* four errors, the small pair first
foreach case -5p 5p -100p 100p
  alterparam offset=$case
  reset
  tran 1p 9n 0 1p
  let half = v(vddl)[0]/2
  set halftext = "$&half"
  let charge = 0
  let iup = 0
  let idn = 0
  let up_ps = -1
  let dn_ps = -1
  meas tran charge integ i(vlock) from=4.9n to=8.9n
  meas tran iup avg i(vsenseup) from=4.9n to=8.9n
  meas tran idn avg i(vsensedn) from=4.9n to=8.9n
  meas tran up_ps trig v(upb) val=$halftext fall=1 td=7.8n targ v(upb) val=$halftext rise=1 td=7.8n
  meas tran dn_ps trig v(dn) val=$halftext rise=1 td=7.8n targ v(dn) val=$halftext fall=1 td=7.8n
  let icp_ua = (idn - iup)*1e6/2
  let up_ps = up_ps*1e12
  let dn_ps = dn_ps*1e12
  * charge into vctl per cycle, positive for UP
  let charges[index] = charge*1e15/4
  let widths[index] = up_ps - dn_ps
  let errors[index] = $case*1e12
  let q_fc = charges[index]
  echo "fb offset $case: q_fc = $&q_fc up_ps = $&up_ps dn_ps = $&dn_ps icp_ua = $&icp_ua"
  if up_ps < 20 or dn_ps < 20 or up_ps > 900 or dn_ps > 900 or icp_ua < 50
    echo "  pulses or pump current missing"
    let failures = failures + 1
  end
  let index = index + 1
end

* gains against the held current and against the error
let charge_small = (charges[1] - charges[0])/(errors[1] - errors[0])*1e3/icp_ua
let charge_large = (charges[3] - charges[2])/(errors[3] - errors[2])*1e3/icp_ua
let width_small = (widths[1] - widths[0])/(errors[1] - errors[0])
let width_large = (widths[3] - widths[2])/(errors[3] - errors[2])
let charge_ratio = charge_small/charge_large
let width_ratio = width_small/width_large
let offset_fc = (charges[0] + charges[1])/2
echo "charge_gain_5ps = $&charge_small charge_gain_100ps = $&charge_large ratio = $&charge_ratio"
echo "width_gain_5ps = $&width_small width_gain_100ps = $&width_large ratio = $&width_ratio"
echo "offset_fc = $&offset_fc"
if charge_small <= 0 or charge_large <= 0 or width_small <= 0 or width_large <= 0
  echo "gain of the wrong sign"
  let failures = failures + 1
end
if abs(charge_ratio - 1) > 0.15
  echo "charge gain at 5 ps outside 15 % of the gain at 100 ps"
  let failures = failures + 1
end
if failures > 0
  echo "pfd_gain deck: $&failures checks failed"
end
.endc
.end
