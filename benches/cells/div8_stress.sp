* cml_div8 lv device voltages at the operating point, bias alive and dead
* Run it at ff_cold for the 1.89 V rail. The deck sets its own temperatures.
.include corner.spice
.include cells.spice

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
ibias vdda vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1

* reference through a kit inverter and the input converter
vsource raw 0 {vlogic}
xshape ref raw vddl 0 sg13g2_inv_2
xconvert ref clkp clkn vbn vdda vddl 0 cmos2cml
xdut clkp clkn clk_logic vbn vdda vddl 0 cml_div8
cload clk_logic 0 20f

* Every lv device of the divider sits in xout between these nodes, vddl and ground, so the
* highest of them is the worst terminal pair.
.control
let limit = 1.32
foreach celsius 125 -40
  foreach current 50u 0
    option temp=$celsius
    alter ibias dc=$current
    op
    let top = v(vddl)
    foreach node xdut.xout.shiftp xdut.xout.shiftn xdut.xout.common xdut.xout.mirrorp xdut.xout.mirrorn xdut.xout.swing xdut.xout.sink xdut.xout.squared clk_logic
      if v($node) > top
        let top = v($node)
      end
      if v($node) < 0
        echo "FAILED: $node below ground at $celsius C"
      end
    end
    let bias_v = v(vbn)
    let shift_v = v(xdut.xout.shiftp)
    echo "at $celsius C, bias $current: vbn $&bias_v V, shiftp $&shift_v V, lv_worst_v = $&top"
    if top > limit
      echo "FAILED: an lv terminal pair exceeds 1.32 V at $celsius C with bias $current"
    end
    destroy all
  end
end
.endc
.end
