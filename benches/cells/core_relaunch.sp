* controller core, one q edge per relaunch with the loop stopped
.include corner.spice
.include cells.spice
.param tap=62.5p offset=0 duty=0.5 cload=13f
.csparam vhalf={vlogic/2}
.csparam taps={tap}
.csparam vrail={vlogic}
vddl vddl 0 {vlogic}

* phases
.param pw={duty*1n-30p}
vp1 pp1 0 pulse(0 {vlogic} {1*tap+offset} 30p 30p {pw} 1n)
vp2 pp2 0 pulse(0 {vlogic} {2*tap+offset} 30p 30p {pw} 1n)
vp3 pp3 0 pulse(0 {vlogic} {3*tap+offset} 30p 30p {pw} 1n)
vp4 pp4 0 pulse(0 {vlogic} {4*tap+offset} 30p 30p {pw} 1n)
vp5 pp5 0 pulse(0 {vlogic} {5*tap+offset} 30p 30p {pw} 1n)
vp6 pp6 0 pulse(0 {vlogic} {6*tap+offset} 30p 30p {pw} 1n)
vp7 pp7 0 pulse(0 {vlogic} {7*tap+offset} 30p 30p {pw} 1n)
vp8 pp8 0 pulse(0 {vlogic} {8*tap+offset} 30p 30p {pw} 1n)
vp9 pp9 0 pulse(0 {vlogic} {9*tap+offset} 30p 30p {pw} 1n)
vp10 pp10 0 pulse(0 {vlogic} {10*tap+offset} 30p 30p {pw} 1n)
vp11 pp11 0 pulse(0 {vlogic} {11*tap+offset} 30p 30p {pw} 1n)
vp12 pp12 0 pulse(0 {vlogic} {12*tap+offset} 30p 30p {pw} 1n)
vp13 pp13 0 pulse(0 {vlogic} {13*tap+offset} 30p 30p {pw} 1n)
vp14 pp14 0 pulse(0 {vlogic} {14*tap+offset} 30p 30p {pw} 1n)
vp15 pp15 0 pulse(0 {vlogic} {15*tap+offset} 30p 30p {pw} 1n)
vp16 pp16 0 pulse(0 {vlogic} {16*tap+offset} 30p 30p {pw} 1n)
r1 pp1 p1c 300
r2 pp2 p2c 300
r3 pp3 p3c 300
r4 pp4 p4c 300
r5 pp5 p5c 300
r6 pp6 p6c 300
r7 pp7 p7c 300
r8 pp8 p8c 300
r9 pp9 p9c 300
r10 pp10 p10c 300
r11 pp11 p11c 300
r12 pp12 p12c 300
r13 pp13 p13c 300
r14 pp14 p14c 300
r15 pp15 p15c 300
r16 pp16 p16c 300

* core
xpg rs q ck tp vddl 0 pulse_gen
xed tp p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 vddl 0 edge_detect
xmux sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c tp ck vddl 0 edge_mux
xff ck relaunch run q vddl 0 clock_ff
* tp wire across the samplers and the mux
ctp tp 0 20f

* q loads, clock buffer, prescaler and the replica input
xl1 nc1 q vddl 0 sg13g2_inv_2
xl2 nc2 q vddl 0 sg13g2_inv_1
xl3 nc3 q vddl 0 sg13g2_inv_1

* replica stand-in, broken
* The chain input is tied low, so rs stays low. q starts low and the relaunch takes it high,
* after which rs never reaches q's level and the loop stays stopped.
xd1 d1 0 vddl 0 sg13g2_inv_1
xd2 d2 d1 vddl 0 sg13g2_inv_1
xd3 d3 d2 vddl 0 sg13g2_inv_1
xd4 d4 d3 vddl 0 sg13g2_inv_1
xd5 d5 d4 vddl 0 sg13g2_inv_1
xd6 d6 d5 vddl 0 sg13g2_inv_1
xd7 d7 d6 vddl 0 sg13g2_inv_1
xd8 rs d7 vddl 0 sg13g2_inv_1
c7 d7 0 {cload}
c1 d1 0 {cload}
c2 d2 0 {cload}
c3 d3 0 {cload}
c4 d4 0 {cload}
c5 d5 0 {cload}
c6 d6 0 {cload}

* run and relaunch
* relaunch comes from a kit flop on the 125 MHz logic clock and is high for one 8 ns cycle.
vrun run 0 pwl(0 0 2n 0 2.03n {vlogic})
vclk clk_logic 0 pulse(0 {vlogic} 3n 50p 50p 3.95n 8n)
vreq request 0 pwl(0 0 2.5n 0 2.55n {vlogic} 10.5n {vlogic} 10.55n 0)
xrel relaunch relaunch_b clk_logic request vddl vddl 0 sg13g2_dfrbp_1
.control
tran 2p 16n 0 5p
let qd = v(q) gt vhalf
let nq = length(qd)
let q_edges = mean(abs(qd[1,nq-1] - qd[0,nq-2]))*(nq-1)
let rd = v(relaunch) gt vhalf
let relaunch_edges = mean(abs(rd[1,nq-1] - rd[0,nq-2]))*(nq-1)
meas tran tp_max max v(tp) from=4n
meas tran shot_width trig v(xff.shot) val=vhalf rise=1 targ v(xff.shot) val=vhalf fall=1
meas tran relaunch_to_q trig v(relaunch) val=vhalf rise=1 targ v(q) val=vhalf rise=1
print relaunch_edges q_edges
.endc
.end
