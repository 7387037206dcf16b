* controller core loop with a kit inverter chain as the replica
* Cases run so far (cellsim --case):
*   cload=13f, 27f and 40f with tstart=7n stop=22n
*   cload=13.5f, 14f and 14.5f with tstart=5.2n stop=11.5n, quarter taps of replica delay
*   duty=0.48 and 0.52, and offset in eighths of a tap, with tstart=5.5n stop=12n
.include corner.spice
.include cells.spice
.param tap=62.5p offset=0 duty=0.5 cload=13f
.param tstart=6n stop=14n
.include case.spice
.csparam tstart={tstart}
.csparam stop={stop}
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

* q loads, clock buffer and prescaler
xl1 nc1 q vddl 0 sg13g2_inv_2
xl2 nc2 q vddl 0 sg13g2_inv_1

* replica stand-in
xd1 d1 q vddl 0 sg13g2_inv_1
xd2 d2 d1 vddl 0 sg13g2_inv_1
xd3 d3 d2 vddl 0 sg13g2_inv_1
xd4 d4 d3 vddl 0 sg13g2_inv_1
xd5 d5 d4 vddl 0 sg13g2_inv_1
xd6 d6 d5 vddl 0 sg13g2_inv_1
xd7 d7 d6 vddl 0 sg13g2_inv_1
xd8 rs d7 vddl 0 sg13g2_inv_1
c1 d1 0 {cload}
c2 d2 0 {cload}
c3 d3 0 {cload}
c4 d4 0 {cload}
c5 d5 0 {cload}
c6 d6 0 {cload}
c7 d7 0 {cload}

* run and relaunch
vrun run 0 pwl(0 0 2n 0 2.03n {vlogic})
vrel rel_src 0 pwl(0 0 3n 0 3.05n {vlogic} 11n {vlogic} 11.05n 0)
xrel relaunch rel_src vddl 0 sg13g2_buf_1

.control
tran 2p $&stop 0 4p
* periods from every second q crossing
let qd = v(q) gt vhalf
let nq = length(qd)
let late = time gt tstart
let flips = abs(qd[1,nq-1] - qd[0,nq-2]) * late[1,nq-1]
let ncross = floor(mean(flips)*(nq-1) + 0.5)
let k = 1
let nper = 0
let psum = 0
let pmin = 1
let pmax = 0
let offgrid = 0
let glitches = 0
let pprev = 0
let hmin = 1
let tm1 = 0
let tm2 = 0
while k <= ncross
  meas tran tc when v(q)=vhalf td=$&tstart cross=$&k
  if k > 1
    let half = tc - tm1
    if half < hmin
      let hmin = half
    end
  end
  if k > 2
    let per = tc - tm2
    let ratio = per/taps
    let err = abs(ratio - floor(ratio + 0.5))*taps
    if err > 5e-12
      let offgrid = offgrid + 1
    end
    if nper > 0
      if abs(per - pprev) > taps/2
        let glitches = glitches + 1
      end
    end
    let pprev = per
    let nper = nper + 1
    let psum = psum + per
    if per < pmin
      let pmin = per
    end
    if per > pmax
      let pmax = per
    end
  end
  let tm2 = tm1
  let tm1 = tc
  let k = k + 1
end
let pmean = psum/nper
let half_taps = pmean/taps/2
let selsum = v(sel1)+v(sel2)+v(sel3)+v(sel4)+v(sel5)+v(sel6)+v(sel7)+v(sel8)+v(sel9)+v(sel10)+v(sel11)+v(sel12)+v(sel13)+v(sel14)+v(sel15)+v(sel16)
let selwin = selsum * (v(tp) gt vhalf)
meas tran selsum_max max selwin from=$&tstart
let sel_peak = selsum_max/vrail
* block delays in the last half period
let tq = tm2 - 10p
meas tran rs_to_tp trig v(rs) val=vhalf td=$&tq cross=1 targ v(tp) val=vhalf td=$&tq rise=1
meas tran tp_to_sel trig v(tp) val=vhalf td=$&tq rise=1 targ selsum val=vhalf td=$&tq rise=1
meas tran tp_to_ck trig v(tp) val=vhalf td=$&tq rise=1 targ v(ck) val=vhalf td=$&tq rise=1
meas tran ck_to_q trig v(ck) val=vhalf td=$&tq rise=1 targ v(q) val=vhalf td=$&tq cross=2
meas tran q_to_rs trig v(q) val=vhalf td=$&tq cross=1 targ v(rs) val=vhalf td=$&tq cross=1
print nper pmean pmin pmax half_taps offgrid glitches hmin sel_peak
.endc
.end
