* cml_cell delay and swing against tail current
.include corner.spice
.include cells.spice

* supplies and tail bias
vdda vdda 0 {vdd}
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xswing vtail vpl vdda 0 cml_swing

* 1 GHz differential drive, shaped by a first cell
vinp inp 0 pulse({vdd-0.3} {vdd} 0.2n 40p 40p 460p 1n)
vinn inn 0 pulse({vdd} {vdd-0.3} 0.2n 40p 40p 460p 1n)
xdrive inp inn ap an vtail vpl vdda 0 cml_cell

* cell under test between two like it
xfirst ap an bp bn vtail vpl vdda 0 cml_cell
xtest bp bn cp cn vtail vpl vdda 0 cml_cell
xnext cp cn dp dn vtail vpl vdda 0 cml_cell

* converter inputs, one emitter follower base on each side, and wire
xfollowbp vdda bp ebp 0 npn13G2 Nx=1 selft=0
xfollowbn vdda bn ebn 0 npn13G2 Nx=1 selft=0
xfollowcp vdda cp ecp 0 npn13G2 Nx=1 selft=0
xfollowcn vdda cn ecn 0 npn13G2 Nx=1 selft=0
ifollowbp ebp 0 100u
ifollowbn ebn 0 100u
ifollowcp ecp 0 100u
ifollowcn ecn 0 100u
cwirebp bp 0 3f
cwirebn bn 0 3f
cwirecp cp 0 3f
cwirecn cn 0 3f

* The VBIC devices need a starting point at ff_cold, or the operating point goes to NaN.
.nodeset v(vtail)=1.3 v(vpl)=0.8 v(xswing.rep)={vdd-0.3} v(xswing.common)=0.65
.nodeset v(xswing.sense_mirror)=0.9 v(xswing.ref_mirror)=0.9 v(xswing.sink)=0.7

.control
let currents = vector(7)*25u + 100u
let products = vector(7)
let k = 0
while k < 7
  let current = currents[k]
  alter itail dc = $&current
  let rise_in = -1
  let rise_out = -1
  let fall_in = -1
  let fall_out = -1
  tran 1p 3.7n
  let inner = v(bp)-v(bn)
  let outer = v(cp)-v(cn)
  meas tran rise_in when inner=0 rise=3
  meas tran rise_out when outer=0 rise=3
  meas tran fall_in when inner=0 fall=3
  meas tran fall_out when outer=0 fall=3
  meas tran high max v(cp) from=2.5n to=3.5n
  meas tran low min v(cp) from=2.5n to=3.5n
  meas tran bias avg v(vpl) from=2.5n to=3.5n
  let replica = v(vdda)-v(xswing.rep)
  meas tran drop avg replica from=2.5n to=3.5n
  if rise_in < 0 or rise_out < 0 or fall_in < 0 or fall_out < 0
    echo "error: an edge was not found at itail $&current"
  end
  let delay = (rise_out-rise_in+fall_out-fall_in)/2
  let product = delay*current
  let products[k] = product
  let swing = high-low
  let microamp = current*1e6
  let picosec = delay*1e12
  let femtocoulomb = product*1e15
  echo "itail_ua = $&microamp"
  echo "delay_ps = $&picosec"
  echo "delay_current_fc = $&femtocoulomb"
  echo "swing_v = $&swing"
  echo "replica_drop_v = $&drop"
  echo "vpl_v = $&bias"
  let k = k + 1
end
let spread = (maximum(products)-minimum(products))/(maximum(products)+minimum(products))
echo "delay_current_spread = $&spread"
.endc
.end
