* vtoi start from zero at the corner's vbn, vctl at 0.45 V
.include corner.spice
.include cells.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vclk clk 0 pulse(0 {vlogic} 0.5n 30p 30p 470p 1n)
vddab vddab 0 {vdd}
xbias clk vbnbias vpre vddab vddl 0 bias

* vbn steps to the bias block's level in 1 ns, as a started bias would hold it
vset vbnset 0 1.0
bhold vbn 0 v = v(vbnset) * min(time / 1e-9, 1)
vctl vctl 0 0.45
xdut vctl vtail vbn vdda 0 vtoi

* the gates on vtail, one tail sensed and the swing amplifier's quarter unit
xtails tails vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=19
vtails tails 0 0.8
xtail tail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xamptail tails vtail 0 0 sg13_hv_nmos w=2.5u l=0.5u
vtail tail 0 0.8

.control
tran 10p 150n 130n
meas tran vbn_v avg v(vbnbias) from=130n to=150n
alter vset dc=$&vbn_v
alter vddab dc=0
alter vddl dc=0

* The model bench judges its first level by two windows that end 0.5 ns before 36 ns.
tran 10p 80n uic
let itail = -i(vtail)*1e6
meas tran i_20ns avg itail from=19n to=20n
meas tran early avg itail from=32n to=33.25n
meas tran late avg itail from=33.25n to=34.5n
meas tran i_final avg itail from=78n to=80n
let drift_pct = (late - early)/late*100
let short_pct = (i_final - late)/i_final*100
echo "drift_pct = $&drift_pct between 32 and 34.5 ns"
echo "short_pct = $&short_pct of the 80 ns current still missing at 34 ns"
meas tran settle_ns when itail=i_final*0.995 rise=1 td=2n
let settle = settle_ns*1e9
echo "settle_ns = $&settle to within 0.5% of the 80 ns current"
if abs(drift_pct) > 0.1
  echo "FAILED: tail current still moving at 34 ns"
end
.endc
.end
