* vtoi transfer curve
.include corner.spice
.include cells.spice

vdda vdda 0 {vdd}
ibias vdda vbn 50u
xunit vbn vbn 0 0 sg13_hv_nmos w=5u l=1u
vctl vctl 0 0.6
xdut vctl vtail vbn vdda 0 vtoi

* one line tail as the load
xtail tail vtail 0 0 sg13_hv_nmos w=5u l=1u
vtail tail 0 1.0
vlogic logic 0 {vlogic}

.control
op
let rail = v(logic)
set railtext = "$&rail"
dc vctl 0 1.27 5m
let itail = -i(vtail)*1e6
let gm = deriv(itail)
let ictl = -i(vctl)*1e9
meas dc i_low_ua find itail at=0
meas dc i_high_ua find itail at=$railtext
meas dc i_030_ua find itail at=0.3
meas dc i_090_ua find itail at=0.9
meas dc vctl_150 when itail=150 cross=1
meas dc gm_150_uav find gm when itail=150 cross=1
meas dc i_min_ua min itail
meas dc i_max_ua max itail
meas dc gm_min min gm
meas dc ictl_max_na max ictl
let lock = vctl_150
echo "vctl at 150 uA = $&lock"
if gm_min < -1
  echo "FAILED: transfer curve not monotonic"
end
.endc
.end
