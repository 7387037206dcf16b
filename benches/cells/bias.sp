* bias start-up, unit current, switch settling and vpre tracking
.include corner.spice
.include cells.spice

vdda vdda 0 dc {vdd} pwl(0 0 2n {vdd})
vddl vddl 0 dc {vlogic} pwl(0 0 2n {vlogic})
vclk clk 0 pulse(0 {vlogic} 0.5n 30p 30p 470p 1n)
xdut clk vbn vpre vdda vddl 0 bias

* unit load on vbn
xunit unit vbn 0 0 sg13_hv_nmos w=5u l=1u
vunit unit 0 1.0

* vtoi at vpre and at vpre +- 20 mV, each with its 20 tail gates
.subckt loaded vctl vbn vdda vss
xvtoi vctl vtail vbn vdda vss vtoi
xtails tails vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=19
vtails tails vss 0.8
xtail tail vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2
vtail tail vss 0.8
.ends loaded
vdda2 vdda2 0 {vdd}
xlock vpre vbn vdda2 0 loaded
eplus vctlp offp vpre 0 1
voffp offp 0 0.02
xplus vctlp vbn vdda2 0 loaded
eminus vctlm offm vpre 0 1
voffm offm 0 -0.02
xminus vctlm vbn vdda2 0 loaded

.control
tran 5p 150n
let iunit = -i(vunit)*1e6
let itail = -i(v.xlock.vtail)*1e6
let gm = (i(v.xminus.vtail) - i(v.xplus.vtail))*1e6/0.04
let pvdda = -i(vdda)*v(vdda)*1e3
let pvddl = -i(vddl)*v(vddl)*1e3
meas tran iunit_30ns avg iunit from=29n to=30n
meas tran iunit_50ns avg iunit from=49n to=50n
meas tran iunit_ua avg iunit from=130n to=150n
meas tran iunit_ripple_ua pp iunit from=140n to=150n
meas tran vbn_v avg v(vbn) from=130n to=150n
meas tran vpre_v avg v(vpre) from=130n to=150n
meas tran vsrc_ripple_v pp v(xdut.vsrc) from=140n to=150n
meas tran itail_ua avg itail from=130n to=150n
meas tran gm_uav avg gm from=130n to=150n
meas tran p_vdda_mw avg pvdda from=130n to=150n
meas tran p_vddl_mw avg pvddl from=130n to=150n
let settle_30 = abs(iunit_30ns/iunit_ua - 1)
let settle_50 = abs(iunit_50ns/iunit_ua - 1)
echo "settled to $&settle_30 of final by 30 ns and $&settle_50 by 50 ns"
if iunit_ua < 25
  echo "FAILED: bias did not start"
end

* switched capacitor at the end of each phase
* Each capacitor is read just as its phase starts to fall, before the switch injects its charge.
meas tran phase_top max v(xdut.phi1) from=139n to=141n
let start_of_fall = 0.95*phase_top
meas tran charged_at when v(xdut.phi1)=start_of_fall fall=140
meas tran drained_at when v(xdut.phi2)=start_of_fall fall=140
meas tran cap_charged find v(xdut.capa) at=charged_at
meas tran source_charged find v(xdut.vsrc) at=charged_at
meas tran cap_drained find v(xdut.capa) at=drained_at
let charge_fraction = cap_charged/source_charged
let residue_fraction = cap_drained/source_charged
echo "charge_fraction = $&charge_fraction"
echo "residue_fraction = $&residue_fraction"
if charge_fraction < 0.99 or abs(residue_fraction) > 0.01
  echo "FAILED: switched capacitor does not settle in a phase"
end

* lv devices with the reference stopped, from -40 to 125 C at this corner's supply
* Every lv device here has its bulk at vss and no node below it, so the highest lv node is the
* largest terminal pair. A pulse source sits at its first value in a dc analysis.
dc temp -40 125 82.5
let nodes = vector(10)
let nodes[0] = vecmax(v(xdut.gate))
let nodes[1] = vecmax(v(xdut.d4))
let nodes[2] = vecmax(v(xdut.vsrc))
let nodes[3] = vecmax(v(xdut.capa))
let nodes[4] = vecmax(v(xdut.capb))
let nodes[5] = vecmax(v(xdut.vref))
let nodes[6] = vecmax(v(xdut.ntail))
let nodes[7] = vecmax(v(xdut.source))
let nodes[8] = vecmax(v(xdut.nbl))
let nodes[9] = vecmax(v(vpre))
let high = vecmax(nodes)
echo "lv_high_v = $&high with the reference stopped"
if high > 1.32
  echo "FAILED: an lv terminal pair above 1.32 V"
end
.endc
.end
