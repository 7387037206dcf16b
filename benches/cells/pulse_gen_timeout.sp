* pulse_gen arrival, release on q, on ck and by timeout
.include corner.spice
.include cells.spice
.csparam vhalf={vlogic/2}
.csparam vlow={0.2*vlogic}
.csparam vhigh={0.8*vlogic}
vddl vddl 0 {vlogic}

* in from a kit inverter as the level shifter drives it
vin in_src 0 pwl(0 0 1n 0 1.05n {vlogic} 3n {vlogic} 3.05n 0 6n 0 6.05n {vlogic} 6.5n {vlogic} 6.55n 0)
xin in in_src vddl 0 sg13g2_inv_1
* q toggles 600 ps after the first arrival, then stays put so the second arrival times out.
* The third arrival follows 500 ps after in left q's level and checks that the timer has restarted.
vq qsrc 0 pwl(0 0 1.6n 0 1.63n {vlogic})
xq1 q_b qsrc vddl 0 sg13g2_inv_2
xq2 q q_b vddl 0 sg13g2_inv_2
xpg in q ck tp vddl 0 pulse_gen
* ck fires 450 ps after the third arrival and must end tp at once
vck ck 0 pwl(0 0 7n 0 7.03n {vlogic} 7.2n {vlogic} 7.23n 0)
* sixteen sampler clocks, the mux precharge and wire
ctp tp 0 170f

.control
tran 2p 9n 0 5p
meas tran in_to_tp trig v(in) val=vhalf fall=1 targ v(tp) val=vhalf rise=1
meas tran q_to_tp_fall trig v(q) val=vhalf rise=1 targ v(tp) val=vhalf fall=1
meas tran tp_rise trig v(tp) val=vlow rise=1 targ v(tp) val=vhigh rise=1
meas tran timeout trig v(tp) val=vhalf rise=2 targ v(tp) val=vhalf fall=2
meas tran restart trig v(in) val=vhalf rise=2 targ v(tp) val=vhalf rise=3
meas tran ck_to_tp_fall trig v(ck) val=vhalf rise=1 targ v(tp) val=vhalf fall=3
.endc
.end
