* loop filter: control step at the preset release, with vpre behind the bias node's own impedance
.include corner.spice
.include cells.spice

.param level=0.62
.include case.spice

vddl vddl 0 {vlogic}

* vpre behind an estimate of the bias node's impedance, its diode near 2.6 kOhm and xcvpre's 0.5 pF
vpresource presource 0 {level}
rpre presource vpre 2.6k
cpre vpre 0 0.5p

* preset from the logic's kit inverter, released at 10 ns
vpresetsource presetsource 0 pwl(0 0 10n 0 10.03n {vlogic})
rpreset presetsource preset_drive 200
xpresetdrive preset preset_drive vddl 0 sg13g2_inv_4
xfilter vctl preset vpre vddl 0 loop_filter

.ic v(vctl)={level} v(vpre)={level}

.control
let failures = 0
tran 2p 20n 0 5p
let held = -1
let released = -1
meas tran held find v(vctl) at=9.9n
meas tran released avg v(vctl) from=15n to=20n
meas tran source find v(presource) at=9.9n
let step_mv = (released - held)*1e3
let level_mv = (held - source)*1e3
echo "held_offset_mv = $&level_mv release_step_mv = $&step_mv"
if held < 0 or released < 0
  echo "control not measured"
  let failures = failures + 1
end
if abs(level_mv) > 1
  echo "vctl not held on vpre"
  let failures = failures + 1
end
if abs(step_mv) > 0.5
  echo "release step over 0.5 mV"
  let failures = failures + 1
end
if failures > 0
  echo "loop_filter_release deck: $&failures checks failed"
end
.endc
.end
