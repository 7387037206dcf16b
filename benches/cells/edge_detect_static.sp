* edge_detect decision time with static phases
.include corner.spice
.include cells.spice
vddl vddl 0 {vlogic}
.csparam vhalf={vlogic/2}
* p1 to p8 high and p9 to p16 low, so p9 is next to rise and sel15 is named
vhigh ph 0 {vlogic}
* tp edge as pulse_gen drives it
vtp tp 0 pulse(0 {vlogic} 0.3n 40p 40p 1n 2n)
xed tp ph ph ph ph ph ph ph ph 0 0 0 0 0 0 0 0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 vddl 0 edge_detect
* one mux leg on the measured sel
csel sel15 0 3.5f
.control
tran 1p 2n
meas tran t_hi trig v(tp) val=vhalf rise=1 targ v(xed.hi_b_1) val=vhalf fall=1
meas tran t_lo trig v(tp) val=vhalf rise=1 targ v(xed.lo_b_9) val=vhalf fall=1
meas tran t_sel trig v(tp) val=vhalf rise=1 targ v(sel15) val=vhalf rise=1
meas tran t_clear trig v(tp) val=vhalf fall=1 targ v(sel15) val=vhalf fall=1
let others = v(sel1)+v(sel2)+v(sel3)+v(sel4)+v(sel5)+v(sel6)+v(sel7)+v(sel8)+v(sel9)+v(sel10)+v(sel11)+v(sel12)+v(sel13)+v(sel14)+v(sel16)
meas tran others_max max others from=0.3n to=1.3n
.endc
.end
