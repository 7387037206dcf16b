* bias start-up, unit current and vpre tracking
.include corner.spice
.include cells.spice

vdda vdda 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 2n {vlogic})
vclk clk 0 pulse(0 {vlogic} 0.5n 30p 30p 470p 1n)
xdut clk vbn vpre vdda vddl 0 bias

* unit load on vbn
xunit unit vbn 0 0 sg13_hv_nmos w=5u l=1u
vunit unit 0 1.0

* vtoi at vpre and at vpre +- 20 mV
vdda2 vdda2 0 {vdd}
xlock vpre vtail0 vbn vdda2 0 vtoi
eplus vctlp offp vpre 0 1
voffp offp 0 0.02
xplus vctlp vtailp vbn vdda2 0 vtoi
eminus vctlm offm vpre 0 1
voffm offm 0 -0.02
xminus vctlm vtailm vbn vdda2 0 vtoi
xtail0 tail0 vtail0 0 0 sg13_hv_nmos w=5u l=1u
vtail0 tail0 0 1.0
xtailp tailp vtailp 0 0 sg13_hv_nmos w=5u l=1u
vtailp tailp 0 1.0
xtailm tailm vtailm 0 0 sg13_hv_nmos w=5u l=1u
vtailm tailm 0 1.0

.control
tran 5p 150n
let iunit = -i(vunit)*1e6
let itail = -i(vtail0)*1e6
let gm = (i(vtailm) - i(vtailp))*1e6/0.04
let pvdda = -i(vdda)*v(vdda)*1e3
let pvddl = -i(vddl)*v(vddl)*1e3
meas tran iunit_20ns avg iunit from=19n to=20n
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
let settle = abs(iunit_50ns/iunit_ua - 1)
echo "settled to $&settle of final by 50 ns"
if iunit_ua < 25
  echo "FAILED: bias did not start"
end
.endc
.end
