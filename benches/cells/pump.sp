* pump current match and pulse charge
.include corner.spice
.include cells.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
itail vdda vtail 150u
xtail vtail vtail 0 0 sg13_hv_nmos w=5u l=1u

* held on, one direction each, on one swept vctl
vhigh high 0 {vlogic}
vctl ctl 0 0.6
vsenseup ctl ctlup 0
vsensedn ctl ctldn 0
xholdup high 0 0 high ctlup vtail vddl 0 pump
xholddn 0 high high 0 ctldn vtail vddl 0 pump

* 100 ps pulses, both together and one at a time
vup up 0 pulse(0 {vlogic} 0.4n 20p 20p 100p 1n)
vupb upb 0 pulse({vlogic} 0 0.4n 20p 20p 100p 1n)
vctlboth ctlboth 0 0.6
vctlup ctlone 0 0.6
vctldn ctlother 0 0.6
xboth up upb up upb ctlboth vtail vddl 0 pump
xupone up upb 0 high ctlone vtail vddl 0 pump
xdnone 0 high up upb ctlother vtail vddl 0 pump

.control
op
let icp = -i(vsenseup)*1e6
set icptext = "$&icp"
let rail = v(vddl)
set railtext = "$&rail"
echo "icp_ua = $icptext at vctl 0.6 V"

* dc match at the corner rail and at 1.14 V
foreach supply $railtext 1.14
  alter vddl dc=$supply
  alter vhigh dc=$supply
  dc vctl 0.35 0.85 0.01
  let iup = -i(vsenseup)*1e6
  let idn = i(vsensedn)*1e6
  let mismatch = 200*(iup - idn)/(iup + idn)
  meas dc mismatch_max max mismatch
  meas dc mismatch_min min mismatch
  meas dc mismatch_mid find mismatch at=0.6
  echo "vddl $supply: mismatch from $&mismatch_min to $&mismatch_max %"
end
alter vddl dc=$railtext
alter vhigh dc=$railtext

* pulse charge per cycle at three control voltages
foreach level 0.35 0.6 0.85
  alter vctlboth dc=$level
  alter vctlup dc=$level
  alter vctldn dc=$level
  tran 1p 6n
  meas tran qboth integ i(vctlboth) from=2n to=6n
  meas tran qup integ i(vctlup) from=2n to=6n
  meas tran qdn integ i(vctldn) from=2n to=6n
  let qnet_fc = qboth*1e15/4
  let qup_fc = qup*1e15/4
  let qdn_fc = -qdn*1e15/4
  let offset_ps = qnet_fc/$icptext*1e3
  echo "vctl $level: qnet_fc = $&qnet_fc qup_fc = $&qup_fc qdn_fc = $&qdn_fc static_offset_ps = $&offset_ps"
end
.endc
.end
