* pump: start-up release, k and UP/DN match
.include corner.spice
.include cells.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* tail bias: the V-to-I's output diode, one line cell and its swing replica on vtail
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
vinp inp 0 {vdd}
vinn inn 0 {vdd-0.3}
xcell inp inn outp outn vtail vpl vdda cell_ground cml_cell
vcellground cell_ground 0 0
xswing vtail vpl vdda 0 cml_swing

* held on, one direction each, on one swept vctl
vhigh high 0 {vlogic}
vctl ctl 0 0.6
vsenseup ctl ctlup 0
vsensedn ctl ctldn 0
xholdup high 0 0 high ctlup vtail vddl 0 pump
xholddn 0 high high 0 ctldn vtail vddl 0 pump

* idle pump, both currents on the dummy, for the dummy amplifier's offset
xidle 0 high 0 high ctl vtail vddl 0 pump

* cold start: the held-on pump starts from its dead state, vbpc at the rail
.ic v(xholdup.vbpc)={vlogic} v(xholdup.nref)=0 v(xholdup.pref)=0

.control
let failures = 0

* operating point
op
let rail = v(vddl)
set railtext = "$&rail"
let icell = i(vcellground)*1e6
let iup = -i(vsenseup)*1e6
let idn = i(vsensedn)*1e6
let icp = (iup + idn)/2
set icptext = "$&icp"
let k_cell = icp/icell
let k_diode = icp/150
echo "tail_ua = $&icell in a line cell, 150 in the diode"
echo "icp_ua = $&icp at vctl 0.6 V, up $&iup, down $&idn"
echo "k_cell = $&k_cell k_diode = $&k_diode"
if abs(k_cell/0.8 - 1) > 0.02
  echo "k outside 0.8 +- 2 %"
  let failures = failures + 1
end

* start-up must let go
let kick_v = v(xholdup.kick)
let nref_v = v(xholdup.nref)
let vbpc_v = v(xholdup.vbpc)
let kick_ua = @n.xholdup.xmkick.nsg13_lv_nmos[ids]*1e6
echo "startup: kick = $&kick_v V, kick current = $&kick_ua uA, nref = $&nref_v V, vbpc = $&vbpc_v V"
if kick_ua > 0.1
  echo "start-up has not let go"
  let failures = failures + 1
end
if icell < 50
  echo "line cell tail not biased"
  let failures = failures + 1
end

* k over the tail range
foreach current 100u 200u 250u
  alter itail dc=$current
  op
  let icell = i(vcellground)*1e6
  let icp = (-i(vsenseup) + i(vsensedn))*1e6/2
  let k_cell = icp/icell
  echo "tail $current: tail_ua = $&icell icp_ua = $&icp k_cell = $&k_cell"
  if abs(k_cell/0.8 - 1) > 0.02
    echo "k outside 0.8 +- 2 %"
    let failures = failures + 1
  end
end
alter itail dc=150u

* mismatch against vctl at the corner rail and at 1.14 V
foreach supply $railtext 1.14
  alter vddl dc=$supply
  alter vhigh dc=$supply
  echo "vddl $supply V"
  foreach level 0.35 0.45 0.55 0.65 0.75 0.85
    alter vctl dc=$level
    op
    let iup = -i(vsenseup)*1e6
    let idn = i(vsensedn)*1e6
    let mismatch = 200*(iup - idn)/(iup + idn)
    let dummy_mv = (v(xidle.dummy) - v(ctl))*1e3
    echo "  vctl $level: up_ua = $&iup dn_ua = $&idn mismatch_pct = $&mismatch dummy_mv = $&dummy_mv"
    if abs(mismatch) > 1
      echo "  mismatch over 1 %"
      let failures = failures + 1
    end
    if abs(dummy_mv) > 3
      echo "  dummy more than 3 mV from vctl"
      let failures = failures + 1
    end
  end
end
alter vddl dc=$railtext
alter vhigh dc=$railtext
alter vctl dc=0.6

* cold start at the corner rail
tran 0.1n 120n uic
meas tran icp_start avg i(vsenseup) from=100n to=120n
let icp_start = -icp_start*1e6
let icp_ratio = icp_start/$icptext
echo "cold start: icp_ua = $&icp_start after 100 ns, $&icp_ratio of the operating point"
if abs(icp_ratio - 1) > 0.02
  echo "pump did not start"
  let failures = failures + 1
end

if failures > 0
  echo "pump deck: $&failures checks failed"
end
.endc
.end
