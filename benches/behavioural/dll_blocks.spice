* Behavioural DLL blocks, same ports as circuits/, for closing the loop before transistors

* Level helpers: a logic input counts as high above half the logic rail.

.subckt bias_bhv clk vbn vpre vdda vddl vss
bvbn vbn vss v=0.9
bvpre vpre vss v=0.6
.ends bias_bhv

* vtail carries the control directly: 0.3 .. 0.9 V maps to the tail current law of cml_cell_bhv
.subckt vtoi_bhv vctl vtail vbn vdda vss
bclamp vraw vss v=min(max(v(vctl), 0.3), 0.9)
rout vraw vtail 1k
cout vtail vss 1p
.ends vtoi_bhv

.subckt pump_bhv up upb dn dnb vctl vtail vddl vss
* Icp is 0.8 of the tail current, as in the transistor pump
bpump vss vctl i=0.8*150u*exp(1.3*(v(vtail)-0.6))*((v(up)>0.5*v(vddl))-(v(dn)>0.5*v(vddl)))*(v(vctl)>0.02)*(v(vctl)<v(vddl)-0.02)
.ends pump_bhv

.subckt loop_filter_bhv vctl preset vpre vddl vss
cfilter vctl vss 1.5p
rleak vctl vss 1g
bhold vpre vctl i=(v(preset)>0.5*v(vddl))*(v(vpre)-v(vctl))/500
.ends loop_filter_bhv

* Differential state y relaxes toward +-swing with time constant C*swing/I, so delay*I is constant
.subckt cml_cell_bhv inp inn outp outn vtail vpl vdda vss
bdrive vss y i=(150u*exp(1.3*(v(vtail)-0.6))/0.3)*(0.3*tanh((v(inp)-v(inn))/0.04)-v(y))
cstate y vss 45f
boutp outp vss v=v(vdda)-0.15+0.5*v(y)
boutn outn vss v=v(vdda)-0.15-0.5*v(y)
.ends cml_cell_bhv

.subckt cmos2cml_bhv in outp outn vbn vdda vddl vss
bdrive vss y i=(150u/0.3)*(0.3*tanh((v(in)-0.5*v(vddl))/0.1)-v(y))
cstate y vss 20f
boutp outp vss v=v(vdda)-0.15+0.5*v(y)
boutn outn vss v=v(vdda)-0.15-0.5*v(y)
.ends cmos2cml_bhv

* About 60 ps to out and 30 ps more to aux
.subckt cml2cmos_bhv inp inn out aux vbn vdda vddl vss
bfirst a vss v=0.5*v(vddl)*(1+tanh((v(inp)-v(inn))/0.02))
ra a b 1k
cb b vss 40f
bout out vss v=0.5*v(vddl)*(1+tanh((v(b)-0.5*v(vddl))/0.05))
rc out c 1k
cc c vss 20f
baux aux vss v=0.5*v(vddl)*(1+tanh((v(c)-0.5*v(vddl))/0.05))
.ends cml2cmos_bhv

* Logic-side blocks use XSPICE gates with every delay set
.model bhv_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1e-15)
.model bhv_dff d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=30p fall_delay=30p input_load=1e-15)
.model bhv_or d_or(rise_delay=30p fall_delay=30p input_load=1e-15)
.model bhv_inv d_inverter(rise_delay=15p fall_delay=15p input_load=1e-15)
.model bhv_buf d_buffer(rise_delay=40p fall_delay=40p input_load=1e-15)
.model bhv_zero d_pulldown(load=1e-15)
.model bhv_one d_pullup(load=1e-15)

* Two flops reset through an AND and a 40 ps delay; en retimed on the rising edge of ref
.subckt pfd_bhv ref fb en up upb dn dnb vddl vss
abridge [ref fb en] [dref dfb den] bhv_adc
aone one bhv_one
azero zero bhv_zero
aretime den dref zero zero enq enqb bhv_dff
aup one dref zero clr upq upqb bhv_dff
adn one dfb zero clr dnq dnqb bhv_dff
aboth [upq dnq] both bhv_and
adelay both bothd bhv_buf
aclear [bothd enqb] clr bhv_or
aout [upq upqb dnq dnqb] [up upb dn dnb] bhv_dac
.ends pfd_bhv

* slow: p12c low at p0c's rise; fast: p16c high at p0c's rise
.subckt lock_detect_bhv p0c p12c p16c up dn slow fast vddl vss
abridge [p0c p12c p16c] [d0 d12 d16] bhv_adc
azero zero bhv_zero
ainv d12 d12b bhv_inv
aslow d12b d0 zero zero sq sqb bhv_dff
afast d16 d0 zero zero fq fqb bhv_dff
aout [sq fq] [slow fast] bhv_dac
.ends lock_detect_bhv

* Divide by 8 of the CML reference to the 125 MHz logic clock
.subckt cml_div8_bhv inp inn clk_logic vbn vdda vddl vss
bin a vss v=(v(inp)>v(inn))
abridge [a] [da] bhv_adc
azero zero bhv_zero
adiv1 d1b da zero zero d1 d1b bhv_dff
adiv2 d2b d1b zero zero d2 d2b bhv_dff
adiv3 d3b d2b zero zero d3 d3b bhv_dff
aout [d3] [clk_logic] bhv_dac
.ends cml_div8_bhv
