* clock_ff clock to q, clear and relaunch one-shot
.include corner.spice
.include cells.spice
.csparam vhalf={vlogic/2}
vddl vddl 0 {vlogic}

* ck as the mux output inverter drives it
vck cksrc 0 pulse(0 {vlogic} 2n 30p 30p 200p 1.5n)
xck ck cksrc_b vddl 0 sg13g2_inv_4
xckb cksrc_b cksrc vddl 0 sg13g2_inv_1
vrun run 0 pwl(0 0 1n 0 1.03n {vlogic} 9.5n {vlogic} 9.53n 0)
vrel rel_src 0 pwl(0 0 7.3n 0 7.35n {vlogic} 15.3n {vlogic} 15.35n 0)
xrel relaunch rel_src vddl 0 sg13g2_buf_1
xff ck relaunch run q vddl 0 clock_ff

* q loads, about 15 fF with pulse_gen's inputs
xl1 nc1 q vddl 0 sg13g2_inv_2
xl2 nc2 q vddl 0 sg13g2_inv_1
xl3 nc3 q vddl 0 sg13g2_inv_1
cw q 0 3f

.control
tran 1p 11n 0 2p
meas tran ckq_rise trig v(ck) val=vhalf rise=1 targ v(q) val=vhalf rise=1
meas tran ckq_fall trig v(ck) val=vhalf rise=2 targ v(q) val=vhalf fall=1
meas tran shot_width trig v(xff.shot) val=vhalf rise=1 targ v(xff.shot) val=vhalf fall=1
meas tran relaunch_to_q trig v(relaunch) val=vhalf rise=1 targ v(q) val=vhalf cross=5
let qd = v(q) gt vhalf
let nq = length(qd)
* four ck edges, one relaunch, one more ck, and no edge from the ck after run falls
let edges = qd[1,nq-1] - qd[0,nq-2]
let q_edges = mean(abs(edges))*(nq-1)
print q_edges
.endc
.end
