cml2cmos_op: terminal voltages of the converter's lv devices at 125 C, with the bias running and dead
* Run at ff_cold, whose supplies are the highest; the deck moves it to 125 C.
.include corner.spice
.include cells.spice
.temp 125

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vref ref 0 {vdd}
iref ref vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u
vinp inp 0 {vdd}
vinn inn 0 {vdd-0.3}
xconv inp inn out aux vbn vdda vddl 0 cml2cmos

.control
* Every lv terminal sits between 0 and the highest of these nodes, and every lv bulk is at 0 or
* VDDL, so the highest node bounds every terminal pair.
let lv_max_v = 0
let vce_max_v = 0

* bias running
op
let nodes = vector(9)
let nodes[0] = v(xconv.amp)
let nodes[1] = v(xconv.mirror)
let nodes[2] = v(xconv.emit_p)
let nodes[3] = v(xconv.emit_n)
let nodes[4] = v(xconv.tail)
let nodes[5] = v(out)
let nodes[6] = v(xconv.aux_mid)
let nodes[7] = v(aux)
let nodes[8] = v(vddl)
let highest = vecmax(nodes)
let emit_p = v(xconv.emit_p)
let emit_n = v(xconv.emit_n)
let vbn = v(vbn)
echo state running highest $&highest emit_p $&emit_p emit_n $&emit_n vbn $&vbn
if highest > lv_max_v
  let lv_max_v = highest
end
let collectors = vector(4)
let collectors[0] = v(vdda) - v(xconv.emit_p)
let collectors[1] = v(vdda) - v(xconv.emit_n)
let collectors[2] = v(xconv.pre_p) - v(xconv.pre_tail)
let collectors[3] = v(xconv.pre_n) - v(xconv.pre_tail)
if vecmax(collectors) > vce_max_v
  let vce_max_v = vecmax(collectors)
end

* bias dead
alter @iref[dc] = 0
op
let nodes = vector(9)
let nodes[0] = v(xconv.amp)
let nodes[1] = v(xconv.mirror)
let nodes[2] = v(xconv.emit_p)
let nodes[3] = v(xconv.emit_n)
let nodes[4] = v(xconv.tail)
let nodes[5] = v(out)
let nodes[6] = v(xconv.aux_mid)
let nodes[7] = v(aux)
let nodes[8] = v(vddl)
let highest = vecmax(nodes)
let emit_p = v(xconv.emit_p)
let emit_n = v(xconv.emit_n)
let vbn = v(vbn)
echo state dead highest $&highest emit_p $&emit_p emit_n $&emit_n vbn $&vbn
if highest > lv_max_v
  let lv_max_v = highest
end
let collectors = vector(4)
let collectors[0] = v(vdda) - v(xconv.emit_p)
let collectors[1] = v(vdda) - v(xconv.emit_n)
let collectors[2] = v(xconv.pre_p) - v(xconv.pre_tail)
let collectors[3] = v(xconv.pre_n) - v(xconv.pre_tail)
if vecmax(collectors) > vce_max_v
  let vce_max_v = vecmax(collectors)
end

* inputs the other way round
alter @iref[dc] = 50u
alter @vinp[dc] = 1.59
alter @vinn[dc] = 1.89
op
let nodes = vector(9)
let nodes[0] = v(xconv.amp)
let nodes[1] = v(xconv.mirror)
let nodes[2] = v(xconv.emit_p)
let nodes[3] = v(xconv.emit_n)
let nodes[4] = v(xconv.tail)
let nodes[5] = v(out)
let nodes[6] = v(xconv.aux_mid)
let nodes[7] = v(aux)
let nodes[8] = v(vddl)
let highest = vecmax(nodes)
let emit_p = v(xconv.emit_p)
let emit_n = v(xconv.emit_n)
let vbn = v(vbn)
echo state reversed highest $&highest emit_p $&emit_p emit_n $&emit_n vbn $&vbn
if highest > lv_max_v
  let lv_max_v = highest
end
let collectors = vector(4)
let collectors[0] = v(vdda) - v(xconv.emit_p)
let collectors[1] = v(vdda) - v(xconv.emit_n)
let collectors[2] = v(xconv.pre_p) - v(xconv.pre_tail)
let collectors[3] = v(xconv.pre_n) - v(xconv.pre_tail)
if vecmax(collectors) > vce_max_v
  let vce_max_v = vecmax(collectors)
end

print lv_max_v vce_max_v
.endc
.end
