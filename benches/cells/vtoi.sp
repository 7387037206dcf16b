* vtoi transfer curve, output pole and lv device voltages
.include corner.spice
.include cells.spice

vdda vdda 0 {vdd}
vctl vctl 0 dc 0.6 ac 1
xdut vctl vtail vbn vdda 0 vtoi

* vbn held at the bias block's own level at this corner
* The switched-capacitor bias has no DC state, so a short transient settles it first and vbn is copied.
* The bias is then switched off, because its stopped core would only slow or break the DC analyses.
vddl vddl 0 {vlogic}
vclk clk 0 pulse(0 {vlogic} 0.5n 30p 30p 470p 1n)
vddab vddab 0 {vdd}
xbias clk vbnbias vpre vddab vddl 0 bias
xunit unit vbnbias 0 0 sg13_hv_nmos w=5u l=1u
vunit unit 0 1.0
vhold vbn 0 1.0

* the gates on vtail: 18 cells, the swing replica and its amplifier's quarter unit, and the pump's copy
xtails tails vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=19
vtails tails 0 0.8
xtail tail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xamptail tails vtail 0 0 sg13_hv_nmos w=2.5u l=0.5u
vtail tail 0 0.8
vlogic logic 0 {vlogic}

.control
tran 10p 150n 130n
meas tran vbn_v avg v(vbnbias) from=130n to=150n
meas tran vpre_v avg v(vpre) from=130n to=150n
meas tran iunit_ua avg i(vunit) from=130n to=150n
let iunit_ua = -iunit_ua*1e6
echo "unit current $&iunit_ua uA"
alter vhold dc=$&vbn_v
alter vddab dc=0
alter vddl dc=0
set vbntext = "$&vbn_v"
set vpretext = "$&vpre_v"
op
let rail = v(logic)
set railtext = "$&rail"

* transfer curve, one tail
dc vctl 0 1.3 5m
let itail = -i(vtail)*1e6
let gm = deriv(itail)
let ictl = -i(vctl)*1e9
meas dc i_low_ua find itail at=0
meas dc i_high_ua find itail at=$railtext
meas dc i_min_ua min itail
meas dc i_max_ua max itail
meas dc gm_max_uav max gm
meas dc gm_min min gm
meas dc ictl_max_na max ictl
let middle = (i_low_ua + i_high_ua)/2
meas dc vctl_mid when itail=middle cross=1
meas dc gm_mid_uav find gm when itail=middle cross=1
meas dc i_pre_ua find itail at=$vpretext
* the pair's source sits lowest with the whole tail on the reference side
meas dc tail_drain_v find v(xdut.source) at=0
meas dc tail_gate_v find v(xdut.ntail) at=0
meas dc gm_pre_uav find gm at=$vpretext
wrdata vtoi_curve.txt itail gm
let range = i_high_ua/i_low_ua
echo "range = $&range"
if gm_min < -1
  echo "FAILED: transfer curve not monotonic"
end

* output pole at the middle of the curve
let centre = vctl_mid
alter vctl dc=$&centre
op
let drain_a = v(xdut.da)
let drain_b = v(xdut.db)
echo "pair drains at the middle: $&drain_a $&drain_b V"
ac dec 40 1e6 1e10
let gain = mag(i(vtail))
let flat = gain[0]
let corner_level = flat/sqrt(2)
meas ac pole_hz when gain=corner_level fall=1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"
if pole_mhz < 100
  echo "FAILED: V-to-I pole below 100 MHz"
end

* lv devices with vctl at 0, bias alive and dead, from -40 to 125 C at this corner's supply
* Every lv device here has its bulk at vss and no node below it, so the highest lv node is the
* largest terminal pair.
alter vctl dc=0
foreach bias $vbntext 0
  alter vhold dc=$bias
  dc temp -40 125 82.5
  let nodes = vector(8)
  let nodes[0] = vecmax(v(xdut.da))
  let nodes[1] = vecmax(v(xdut.db))
  let nodes[2] = vecmax(v(xdut.source))
  let nodes[3] = vecmax(v(xdut.vref))
  let nodes[4] = vecmax(v(xdut.ntail))
  let nodes[5] = vecmax(v(xdut.ca))
  let nodes[6] = vecmax(v(xdut.cb))
  let nodes[7] = vecmax(v(xdut.cd))
  let high = vecmax(nodes)
  echo "lv_high_v = $&high with bias $bias"
  if high > 1.32
    echo "FAILED: an lv terminal pair above 1.32 V"
  end
end
.endc
.end
