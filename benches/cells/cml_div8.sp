* cml_div8 function at 1 GHz, at the corner's supplies and at both temperature extremes
.include corner.spice
.include cells.spice

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
ibias vdda vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1

* reference through a kit inverter and the input converter
vsource raw 0 pulse({vlogic} 0 0.2n 30p 30p 470p 1n)
xshape ref raw vddl 0 sg13g2_inv_2
xconvert ref clkp clkn vbn vdda vddl 0 cmos2cml

* own supplies, so that its power can be read
vdut dut_vdda 0 {vdd}
vdutl dut_vddl 0 {vlogic}
xdut clkp clkn clk_logic vbn dut_vdda dut_vddl 0 cml_div8

* logic clock load, a few flop clock pins
cload clk_logic 0 20f

.control
foreach celsius -40 25 125
  option temp=$celsius
  tran 2p 30n
  let drawn = -i(vdut)*v(dut_vdda)-i(vdutl)*v(dut_vddl)
  meas tran power avg drawn from=10n to=26n
  let mid = 0.5 * v(vddl)[0]
  meas tran first when v(clk_logic)=$&mid rise=2
  meas tran second when v(clk_logic)=$&mid rise=3
  meas tran high max v(clk_logic) from=10n to=30n
  meas tran low min v(clk_logic) from=10n to=30n
  let first_diff = v(xdut.halfp) - v(xdut.halfn)
  meas tran swing max first_diff from=10n to=30n
  meas tran tail1 avg v(xdut.xhalf1.mtail) from=10n to=26n
  meas tran tail2 avg v(xdut.xhalf2.mtail) from=10n to=26n
  meas tran tail3 avg v(xdut.xhalf3.mtail) from=10n to=26n
  let period = second - first
  echo "at $celsius C"
  echo "clk_logic_period_s = $&period"
  echo "clk_logic_high_v = $&high"
  echo "clk_logic_low_v = $&low"
  echo "first_stage_swing_v = $&swing"
  echo "tail_v = $&tail1 $&tail2 $&tail3"
  echo "power_w = $&power"
  if abs(period - 8e-9) > 8e-12
    echo "FAILED: the divider does not divide by 8 at $celsius C"
  end
  if high < 0.9 * v(vddl)[0]
    echo "FAILED: clk_logic does not reach the rail at $celsius C"
  end
  destroy all
end
.endc
.end
