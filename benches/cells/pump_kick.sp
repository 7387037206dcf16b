* pump: kick on the tail bias from a 100 ps PFD pulse after a reference phase step
.include corner.spice
.include cells.spice

.param level=0.6
.param vbn=1.066
.include case.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vbn vbn 0 {vbn}

* Two copies of the PFD, pump, filter and V-to-I, each loaded by the line's 18 tails with their drains
* near the CML common node. Only the first sees the step, so the difference leaves out the drift that
* the pump's own offset gives both.
* reference stepped 100 ps late at its 11th edge, so the PFD sees fb early once
vlinedrain linedrain 0 0.8
xlinetail linedrain vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=18
xvtoi vctl vtail vbn vdda 0 vtoi
xfilter vctl 0 vctl vddl 0 loop_filter
vref ref_source 0 pwl(0.000n 0 0.100n 0 0.130n {vlogic} 0.570n {vlogic} 0.600n 0 1.100n 0 1.130n {vlogic} 1.570n {vlogic}
+ 1.600n 0 2.100n 0 2.130n {vlogic} 2.570n {vlogic} 2.600n 0 3.100n 0 3.130n {vlogic} 3.570n {vlogic}
+ 3.600n 0 4.100n 0 4.130n {vlogic} 4.570n {vlogic} 4.600n 0 5.100n 0 5.130n {vlogic} 5.570n {vlogic}
+ 5.600n 0 6.100n 0 6.130n {vlogic} 6.570n {vlogic} 6.600n 0 7.100n 0 7.130n {vlogic} 7.570n {vlogic}
+ 7.600n 0 8.100n 0 8.130n {vlogic} 8.570n {vlogic} 8.600n 0 9.100n 0 9.130n {vlogic} 9.570n {vlogic}
+ 9.600n 0 10.200n 0 10.230n {vlogic} 10.670n {vlogic} 10.700n 0 11.200n 0 11.230n {vlogic} 11.670n {vlogic}
+ 11.700n 0 12.200n 0 12.230n {vlogic} 12.670n {vlogic} 12.700n 0 13.200n 0 13.230n {vlogic} 13.670n {vlogic}
+ 13.700n 0 14.200n 0 14.230n {vlogic} 14.670n {vlogic} 14.700n 0 15.200n 0 15.230n {vlogic} 15.670n {vlogic}
+ 15.700n 0 16.200n 0 16.230n {vlogic} 16.670n {vlogic} 16.700n 0 17.200n 0 17.230n {vlogic} 17.670n {vlogic}
+ 17.700n 0)
rref ref_source ref 200
vfb fb_source 0 pwl(0.000n 0 1.100n 0 1.130n {vlogic} 1.570n {vlogic} 1.600n 0 2.100n 0 2.130n {vlogic} 2.570n {vlogic}
+ 2.600n 0 3.100n 0 3.130n {vlogic} 3.570n {vlogic} 3.600n 0 4.100n 0 4.130n {vlogic} 4.570n {vlogic}
+ 4.600n 0 5.100n 0 5.130n {vlogic} 5.570n {vlogic} 5.600n 0 6.100n 0 6.130n {vlogic} 6.570n {vlogic}
+ 6.600n 0 7.100n 0 7.130n {vlogic} 7.570n {vlogic} 7.600n 0 8.100n 0 8.130n {vlogic} 8.570n {vlogic}
+ 8.600n 0 9.100n 0 9.130n {vlogic} 9.570n {vlogic} 9.600n 0 10.100n 0 10.130n {vlogic} 10.570n {vlogic}
+ 10.600n 0 11.200n 0 11.230n {vlogic} 11.670n {vlogic} 11.700n 0 12.200n 0 12.230n {vlogic} 12.670n {vlogic}
+ 12.700n 0 13.200n 0 13.230n {vlogic} 13.670n {vlogic} 13.700n 0 14.200n 0 14.230n {vlogic} 14.670n {vlogic}
+ 14.700n 0 15.200n 0 15.230n {vlogic} 15.670n {vlogic} 15.700n 0 16.200n 0 16.230n {vlogic} 16.670n {vlogic}
+ 16.700n 0 17.200n 0 17.230n {vlogic} 17.670n {vlogic} 17.700n 0)
rfb fb_source fb 200
xpfd ref fb vddl up upb dn dnb vddl 0 pfd
xlock ref 0 fb up dn slow fast vddl 0 lock_detect
xpump up upb dn dnb vctl vtail vddl 0 pump

* the same without the step
vlinedrainflat linedrainflat 0 0.8
xlinetailflat linedrainflat vtailflat 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=18
xvtoiflat vctlflat vtailflat vbn vdda 0 vtoi
xfilterflat vctlflat 0 vctlflat vddl 0 loop_filter
vrefflat refflat_source 0 pwl(0.000n 0 0.100n 0 0.130n {vlogic} 0.570n {vlogic} 0.600n 0 1.100n 0 1.130n {vlogic} 1.570n {vlogic}
+ 1.600n 0 2.100n 0 2.130n {vlogic} 2.570n {vlogic} 2.600n 0 3.100n 0 3.130n {vlogic} 3.570n {vlogic}
+ 3.600n 0 4.100n 0 4.130n {vlogic} 4.570n {vlogic} 4.600n 0 5.100n 0 5.130n {vlogic} 5.570n {vlogic}
+ 5.600n 0 6.100n 0 6.130n {vlogic} 6.570n {vlogic} 6.600n 0 7.100n 0 7.130n {vlogic} 7.570n {vlogic}
+ 7.600n 0 8.100n 0 8.130n {vlogic} 8.570n {vlogic} 8.600n 0 9.100n 0 9.130n {vlogic} 9.570n {vlogic}
+ 9.600n 0 10.100n 0 10.130n {vlogic} 10.570n {vlogic} 10.600n 0 11.100n 0 11.130n {vlogic} 11.570n {vlogic}
+ 11.600n 0 12.100n 0 12.130n {vlogic} 12.570n {vlogic} 12.600n 0 13.100n 0 13.130n {vlogic} 13.570n {vlogic}
+ 13.600n 0 14.100n 0 14.130n {vlogic} 14.570n {vlogic} 14.600n 0 15.100n 0 15.130n {vlogic} 15.570n {vlogic}
+ 15.600n 0 16.100n 0 16.130n {vlogic} 16.570n {vlogic} 16.600n 0 17.100n 0 17.130n {vlogic} 17.570n {vlogic}
+ 17.600n 0)
rrefflat refflat_source refflat 200
vfbflat fbflat_source 0 pwl(0.000n 0 1.100n 0 1.130n {vlogic} 1.570n {vlogic} 1.600n 0 2.100n 0 2.130n {vlogic} 2.570n {vlogic}
+ 2.600n 0 3.100n 0 3.130n {vlogic} 3.570n {vlogic} 3.600n 0 4.100n 0 4.130n {vlogic} 4.570n {vlogic}
+ 4.600n 0 5.100n 0 5.130n {vlogic} 5.570n {vlogic} 5.600n 0 6.100n 0 6.130n {vlogic} 6.570n {vlogic}
+ 6.600n 0 7.100n 0 7.130n {vlogic} 7.570n {vlogic} 7.600n 0 8.100n 0 8.130n {vlogic} 8.570n {vlogic}
+ 8.600n 0 9.100n 0 9.130n {vlogic} 9.570n {vlogic} 9.600n 0 10.100n 0 10.130n {vlogic} 10.570n {vlogic}
+ 10.600n 0 11.100n 0 11.130n {vlogic} 11.570n {vlogic} 11.600n 0 12.100n 0 12.130n {vlogic} 12.570n {vlogic}
+ 12.600n 0 13.100n 0 13.130n {vlogic} 13.570n {vlogic} 13.600n 0 14.100n 0 14.130n {vlogic} 14.570n {vlogic}
+ 14.600n 0 15.100n 0 15.130n {vlogic} 15.570n {vlogic} 15.600n 0 16.100n 0 16.130n {vlogic} 16.570n {vlogic}
+ 16.600n 0 17.100n 0 17.130n {vlogic} 17.570n {vlogic} 17.600n 0)
rfbflat fbflat_source fbflat 200
xpfdflat refflat fbflat vddl upflat upbflat dnflat dnbflat vddl 0 pfd
xlockflat refflat 0 fbflat upflat dnflat slowflat fastflat vddl 0 lock_detect
xpumpflat upflat upbflat dnflat dnbflat vctlflat vtailflat vddl 0 pump

.ic v(vctl)={level} v(vctlflat)={level}
.nodeset v(up)=0 v(dn)=0 v(upb)={vlogic} v(dnb)={vlogic} v(upflat)=0 v(dnflat)=0 v(upbflat)={vlogic} v(dnbflat)={vlogic}

.control
let failures = 0
tran 1p 17n 0 2p
let before = 0
let during = 0
let after = 0
let late = 0
let vctl_after = 0
let vctl_flat = 0
meas tran before avg i(vlinedrainflat) from=10.2n to=11.2n
meas tran during avg i(vlinedrain) from=10.2n to=11.2n
meas tran after avg i(vlinedrain) from=11.2n to=12.2n
meas tran after_flat avg i(vlinedrainflat) from=11.2n to=12.2n
meas tran late avg i(vlinedrain) from=13.2n to=17n
meas tran late_flat avg i(vlinedrainflat) from=13.2n to=17n
meas tran vctl_after avg v(vctl) from=11.2n to=12.2n
meas tran vctl_flat avg v(vctlflat) from=11.2n to=12.2n
meas tran pref_low min v(xpump.pref) from=10n to=13n
meas tran pref_high max v(xpump.pref) from=10n to=13n
* a 1 ns line whose delay goes as 1/I moves by -dI/I
let first_ps = -(during/before - 1)*1000
let second_ps = -(after/after_flat - 1)*1000
let late_ps = -(late/late_flat - 1)*1000
let step_mv = (vctl_after - vctl_flat)*1e3
let pref_mv = (pref_high - pref_low)*1e3
let tail_ua = abs(before)*1e6/18
echo "tail_ua = $&tail_ua vctl_step_mv = $&step_mv pref_swing_mv = $&pref_mv"
echo "kick_ps = $&first_ps next_ps = $&second_ps late_ps = $&late_ps"
if tail_ua < 50 or abs(step_mv) < 2
  echo "tail current or step pulse missing"
  let failures = failures + 1
end
* The V-to-I's own response to the control step gives 0.2 to 0.9 ps in this cycle. A 24 fF
* capacitor from upb to vtail gave 1.37 ps at tt.
if abs(first_ps) > 1.2
  echo "tail current kicked by more than 1.2 ps in the cycle of the pulse"
  let failures = failures + 1
end
if failures > 0
  echo "pump_kick deck: $&failures checks failed"
end
.endc
.end
