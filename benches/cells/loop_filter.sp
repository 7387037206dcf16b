* loop filter preset pull-in
.include corner.spice
.include cells.spice

vddl vddl 0 {vlogic}
vpre vpre 0 0.65
vpreset preset 0 pulse(0 {vlogic} 1n 30p 30p 10n 40n)

* one filter from 0 V, one from 1.14 V
* The high one is held to 14 ns, because at ss_hot its pull-in takes about 10 ns.
xlow vctllow preset vpre vddl 0 loop_filter
vprehigh prehigh 0 pwl(0 1.14 0.98n 1.14 1n 0.65)
vpresethigh presethigh 0 pwl(0 {vlogic} 14n {vlogic} 14.03n 0)
xhigh vctlhigh presethigh prehigh vddl 0 loop_filter

* filter capacitance from a 50 uA ramp, never preset
iramp 0 ramp 50u
xramp ramp 0 vpre vddl 0 loop_filter

.control
tran 2p 19n uic
meas tran settle_low_ns when v(vctllow)=0.645 rise=1
meas tran settle_high_ns when v(vctlhigh)=0.655 fall=1
meas tran held_low find v(vctllow) at=10.5n
meas tran held_high find v(vctlhigh) at=13.5n
meas tran released_low find v(vctllow) at=15n
meas tran released_high find v(vctlhigh) at=18n
meas tran ramp_start find v(ramp) at=12n
meas tran ramp_end find v(ramp) at=16n
let cf_pf = 50u*4n/(ramp_end - ramp_start)*1e12
let step_low_mv = (released_low - held_low)*1e3
let step_high_mv = (released_high - held_high)*1e3
let pull_low = (settle_low_ns - 1n)*1e9
let pull_high = (settle_high_ns - 1n)*1e9
echo "pull_in_low_ns = $&pull_low pull_in_high_ns = $&pull_high"
echo "release_step_mv = $&step_low_mv $&step_high_mv"
echo "cf_pf = $&cf_pf"
.endc
.end
