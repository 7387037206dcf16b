cml2cmos: one converter on a line cell's output at 1 GHz
.include corner.spice
.include cells.spice

* supplies and bias
* The converter has its own VDDA source so that its power is read apart from the driving cells.
vdda vdda 0 {vdd}
vddac vddac 0 {vdd}
vddl vddl 0 {vlogic}
vref ref 0 {vdd}
iref ref vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u
itail vdda vtail 150u
xtaildiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xswing vtail vpl vdda 0 cml_swing

* driving cells
* Two line cells shape the source's edges, and a third loads the phase as the next cell would.
vsrc_p src_p 0 pulse({vdd-0.3} {vdd} 0.2n 30p 30p 470p 1n)
vsrc_n src_n 0 pulse({vdd} {vdd-0.3} 0.2n 30p 30p 470p 1n)
xcell1 src_p src_n mid_p mid_n vtail vpl vdda 0 cml_cell
xcell2 mid_p mid_n inp inn vtail vpl vdda 0 cml_cell
xcell3 inp inn end_p end_n vtail vpl vdda 0 cml_cell
cwire_p inp 0 3f
cwire_n inn 0 3f

xconv inp inn out aux vbn vddac vddl 0 cml2cmos

* phase loads
* Sampler input 3 fF, mux leg 2 fF and clock pin 2 fF on out; PFD input and two sampler clocks on aux.
cout out 0 7f
caux aux 0 10f

.control
tran 1p 6.5n
let vd = v(inp) - v(inn)
let half = v(vddl)[0] / 2

* delays from the differential crossing at the pins, fourth cycle
meas tran in_rise when vd=0 rise=4
meas tran in_fall when vd=0 fall=4
meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise
meas tran out_fall when v(out)=$&half fall=1 td=$&in_fall
meas tran aux_rise when v(aux)=$&half rise=1 td=$&in_rise
meas tran pin_20 when vd=-0.18 rise=4
meas tran cell_in when v(mid_p)=v(mid_n) rise=4
meas tran cell_out when vd=0 rise=4
meas tran pin_80 when vd=0.18 rise=4

* power over three whole cycles
meas tran idda avg i(vddac) from=3.2n to=6.2n
meas tran iddl avg i(vddl) from=3.2n to=6.2n

* collector-emitter voltages
let vce_pre = v(xconv.pre_p) - v(xconv.pre_tail)
let vce_pren = v(xconv.pre_n) - v(xconv.pre_tail)
let vce_follow = v(vddac) - v(xconv.emit_p)
meas tran vce_pre_max max vce_pre from=3.2n to=6.2n
meas tran vce_pren_max max vce_pren from=3.2n to=6.2n
meas tran vce_follow_max max vce_follow from=3.2n to=6.2n
meas tran tail_min min v(xconv.tail) from=3.2n to=6.2n

let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let delay_aux_rise_ps = (aux_rise - in_rise) * 1e12
let pin_edge_ps = (pin_80 - pin_20) * 1e12
let cell_delay_ps = (cell_out - cell_in) * 1e12
let power_uw = -(idda * v(vddac)[0] + iddl * v(vddl)[0]) * 1e6
let vce_max_v = vce_pre_max
if vce_pren_max > vce_max_v
  let vce_max_v = vce_pren_max
end
if vce_follow_max > vce_max_v
  let vce_max_v = vce_follow_max
end
print delay_rise_ps delay_fall_ps power_uw
print delay_aux_rise_ps pin_edge_ps cell_delay_ps vce_max_v tail_min

* out must not see the load on aux
alter caux = 20f
tran 1p 6.5n
let vd = v(inp) - v(inn)
let half = v(vddl)[0] / 2
meas tran in_rise when vd=0 rise=4
meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise
let aux_load_shift_ps = (out_rise - in_rise) * 1e12 - tran1.delay_rise_ps
print aux_load_shift_ps
.endc
.end
