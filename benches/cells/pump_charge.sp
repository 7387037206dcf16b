* pump: net charge per cycle at lock, driven by the PFD
.include corner.spice
.include cells.spice

.param level=0.6

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vhigh high 0 {vlogic}

* tail bias as in the line at 150 uA
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* reference and feedback in phase, 200 Ohm sources with 30 ps edges
vref ref_source 0 pulse(0 {vlogic} 0.1n 30p 30p 470p 1n)
rref ref_source ref 200
vfb fb_source 0 pulse(0 {vlogic} 1.1n 30p 30p 470p 1n)
rfb fb_source fb 200
xpfd ref fb high up upb dn dnb vddl 0 pfd

* the pump on a held control, and two more held on for the currents, each on its own source
vlock lock 0 {level}
xpump up upb dn dnb lock vtail vddl 0 pump
vctl ctl 0 {level}
vsenseup ctl ctlup 0
vsensedn ctl ctldn 0
xholdup high 0 0 high ctlup vtail vddl 0 pump
xholddn 0 high high 0 ctldn vtail vddl 0 pump

* the latch outputs need a start for the transient's operating point
.nodeset v(up)=0 v(dn)=0 v(upb)={vlogic} v(dnb)={vlogic}

.control
let failures = 0
foreach control 0.35 0.6 0.85
  alterparam level=$control
  reset
  tran 1p 9n 0 1p

  * UP is on while upb is low, DN while dn is high
  let half = v(vddl)[0]/2
  set halftext = "$&half"
  let t_up_rise = -1
  let t_up_fall = -1
  let t_dn_rise = -1
  let t_dn_fall = -1
  let charge = 0
  meas tran t_up_rise when v(upb)=$halftext fall=1 td=7.8n
  meas tran t_dn_rise when v(dn)=$halftext rise=1 td=7.8n
  meas tran t_up_fall when v(upb)=$halftext rise=1 td=7.8n
  meas tran t_dn_fall when v(dn)=$halftext fall=1 td=7.8n
  meas tran charge integ i(vlock) from=4.9n to=8.9n
  meas tran iup avg i(vsenseup) from=4.9n to=8.9n
  meas tran idn avg i(vsensedn) from=4.9n to=8.9n
  let up_ps = (t_up_fall - t_up_rise)*1e12
  let dn_ps = (t_dn_fall - t_dn_rise)*1e12
  let overlap_ps = (min(t_up_fall, t_dn_fall) - max(t_up_rise, t_dn_rise))*1e12
  let iup_ua = -iup*1e6
  let idn_ua = idn*1e6
  let icp_ua = (iup_ua + idn_ua)/2
  let q_net_fc = charge*1e15/4
  let q_mismatch_fc = (iup_ua - idn_ua)*overlap_ps*1e-3
  let q_switching_fc = q_net_fc - q_mismatch_fc
  let static_error_ps = -q_net_fc/icp_ua*1e3
  echo "vctl $control: up_ps = $&up_ps dn_ps = $&dn_ps overlap_ps = $&overlap_ps icp_ua = $&icp_ua"
  echo "  q_net_fc = $&q_net_fc mismatch_x_overlap_fc = $&q_mismatch_fc switching_fc = $&q_switching_fc"
  echo "  static_error_ps = $&static_error_ps (positive: fb settles late)"
  if up_ps < 20 or dn_ps < 20 or icp_ua < 50
    echo "  pulses or pump current missing"
    let failures = failures + 1
  end
end
if failures > 0
  echo "pump_charge deck: $&failures checks failed"
end
.endc
.end
