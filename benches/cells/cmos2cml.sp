* cmos2cml levels and edges at 1 GHz
.include corner.spice
.include cells.spice

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vdut dut_vdda 0 {vdd}
vdutl dut_vddl 0 {vlogic}
ibias vdda vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1

* reference through a kit inverter, as on chip
vsource raw 0 pulse({vlogic} 0 0.2n 30p 30p 470p 1n)
xshape ref raw vddl 0 sg13g2_inv_2

* own supplies, so that its power can be read
xdut ref outp outn vbn dut_vdda dut_vddl 0 cmos2cml

* loads: the line's input dummy and the divider's clock followers
xlineload outp outn d0p d0n vtail vpl vdda 0 cml_cell
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xswing vtail vpl vdda 0 cml_swing
xfollowp vdda outp ep 0 npn13G2 Nx=1 selft=0
xfollown vdda outn en 0 npn13G2 Nx=1 selft=0
ifollowp ep 0 50u
ifollown en 0 50u
cwirep outp 0 5f
cwiren outn 0 5f

.nodeset v(vtail)=1.3 v(vpl)=0.8 v(xswing.rep)={vdd-0.3} v(xswing.common)=0.65
.nodeset v(xswing.sense_mirror)=0.9 v(xswing.ref_mirror)=0.9 v(xswing.sink)=0.7

.control
tran 1p 4n
let diff = v(outp)-v(outn)
meas tran high max v(outp) from=2n to=4n
meas tran low min v(outp) from=2n to=4n
meas tran cross_rise when diff=0 rise=3
meas tran cross_fall when diff=0 fall=3
* reference threshold at vlogic/2 for tt
meas tran ref_rise when v(ref)=0.6 rise=3
meas tran ref_fall when v(ref)=0.6 fall=3
meas tran slew_start when diff=-0.18 rise=3
meas tran slew_end when diff=0.18 rise=3
let drawn = -i(vdut)*v(dut_vdda)-i(vdutl)*v(dut_vddl)
meas tran power avg drawn from=2n to=4n
meas tran node avg v(xdut.common) from=2n to=4n
let swing = high-low
let delay_rise = cross_rise-ref_rise
let delay_fall = cross_fall-ref_fall
let edge = slew_end-slew_start
echo "swing_v = $&swing"
echo "high_v = $&high"
echo "delay_rise_s = $&delay_rise"
echo "delay_fall_s = $&delay_fall"
echo "edge_20_80_s = $&edge"
echo "power_w = $&power"
echo "low_v = $&low"
echo "tail_drain_v = $&node"

* tail saturation with the input held, at this corner and both temperature ends
* A pulse source sits at its first value in an operating point.
op
let drain = @n.xdut.xtail.nsg13_lv_nmos[vds]
let saturation = @n.xdut.xtail.nsg13_lv_nmos[vdss]
let margin = drain - saturation
echo "tail_vds_v = $&drain tail_vdsat_v = $&saturation"
if margin < 0.01
  echo "FAILED: the tail has no headroom"
end
foreach temperature -40 125
  option temp=$temperature
  op
  let drain = @n.xdut.xtail.nsg13_lv_nmos[vds]
  let saturation = @n.xdut.xtail.nsg13_lv_nmos[vdss]
  let margin = drain - saturation
  echo "temp $temperature: tail_vds_v = $&drain tail_vdsat_v = $&saturation"
  if margin < 0.01
    echo "FAILED: the tail has no headroom"
  end
  tran 1p 4n
  meas tran high max v(outp) from=2n to=4n
  meas tran low min v(outp) from=2n to=4n
  let swing = high-low
  echo "temp $temperature: swing_v = $&swing"
end

* lv tail and common node, bias alive and dead, from -40 to 125 C at this corner's supply
foreach bias 50u 0
  alter ibias dc=$bias
  dc temp -40 125 82.5
  let nodes = vector(2)
  let nodes[0] = vecmax(v(xdut.common))
  let nodes[1] = vecmax(v(xdut.tailref))
  let high = vecmax(nodes)
  echo "lv_high_v = $&high with bias $bias"
  if high > 1.32
    echo "FAILED: an lv terminal pair above 1.32 V"
  end
end
.endc
.end
