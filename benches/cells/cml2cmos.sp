cml2cmos: one converter driven from a CML source at 1 GHz
.include corner.spice
.include cells.spice

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vref ref 0 {vdd}
iref ref vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u

* CML source, 300 mV below vdda, with a delay cell's output impedance
vsrc_p src_p 0 pulse({vdd-0.3} {vdd} 0.2n 50p 50p 450p 1n)
vsrc_n src_n 0 pulse({vdd} {vdd-0.3} 0.2n 50p 50p 450p 1n)
rsrc_p src_p inp 2k
rsrc_n src_n inn 2k
cline_p inp 0 30f
cline_n inn 0 30f

xconv inp inn out aux vbn vdda vddl 0 cml2cmos

* Lumped capacitors stand for the phase loads: sampler input 3 fF, mux leg
* gate 2 fF and clock pin 2 fF on out, and PFD input plus two sampler
* clocks on aux. Wiring is not included.
cout out 0 7f
caux aux 0 10f

.control
tran 1p 5.5n
let vd = v(inp) - v(inn)
let half = v(vddl)[0] / 2
let vce_p = v(vdda) - v(xconv.emit_p)
let vce_n = v(vdda) - v(xconv.emit_n)

* delays from the differential crossing at the pins, third cycle
meas tran in_rise when vd=0 rise=3
meas tran in_fall when vd=0 fall=3
meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise
meas tran out_fall when v(out)=$&half fall=1 td=$&in_fall
meas tran aux_rise when v(aux)=$&half rise=1 td=$&in_rise
meas tran pin_20 when vd=-0.18 rise=3
meas tran pin_80 when vd=0.18 rise=3

* power over three whole cycles
meas tran idda avg i(vdda) from=2.2n to=5.2n
meas tran iddl avg i(vddl) from=2.2n to=5.2n
meas tran vce_max_p max vce_p from=2.2n to=5.2n
meas tran vce_max_n max vce_n from=2.2n to=5.2n

let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let delay_aux_rise_ps = (aux_rise - in_rise) * 1e12
let pin_edge_ps = (pin_80 - pin_20) * 1e12
let power_uw = -(idda * v(vdda)[0] + iddl * v(vddl)[0]) * 1e6
let vce_max_v = vce_max_p
if vce_max_n > vce_max_p
  let vce_max_v = vce_max_n
end
print delay_rise_ps delay_fall_ps power_uw
print delay_aux_rise_ps pin_edge_ps vce_max_v

* out must not see the load on aux
alter caux = 20f
tran 1p 5.5n
let vd = v(inp) - v(inn)
let half = v(vddl)[0] / 2
meas tran in_rise when vd=0 rise=3
meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise
let aux_load_shift_ps = (out_rise - in_rise) * 1e12 - tran1.delay_rise_ps
print aux_load_shift_ps
.endc
.end
