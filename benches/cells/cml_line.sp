* cml_line delay from P0 to P16 against tail current, and the swing loop pole
.include corner.spice
.include cells.spice

* supplies and tail bias
vdda vdda 0 {vdd}
vline line_vdda 0 {vdd}
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* 1 GHz differential drive into the input dummy
vinp inp 0 pulse({vdd-0.3} {vdd} 0.2n 40p 40p 460p 1n)
vinn inn 0 pulse({vdd} {vdd-0.3} 0.2n 40p 40p 460p 1n)

* own supply, so that its power can be read
xline inp inn
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n
+ p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n
+ vtail vpl line_vdda 0 cml_line

* converter inputs
* Each tap drives one npn13G2 emitter follower at 100 uA, a stand-in for the converter input.
* The line bench, with the real converters, is about 20% slower at the same tail current.
.subckt follower p n vdda vss
xfollowp vdda p ep vss npn13G2 Nx=1 selft=0
xfollown vdda n en vss npn13G2 Nx=1 selft=0
ifollowp ep vss 100u
ifollown en vss 100u
.ends follower
xload0 p0p p0n vdda 0 follower
xload1 p1p p1n vdda 0 follower
xload2 p2p p2n vdda 0 follower
xload3 p3p p3n vdda 0 follower
xload4 p4p p4n vdda 0 follower
xload5 p5p p5n vdda 0 follower
xload6 p6p p6n vdda 0 follower
xload7 p7p p7n vdda 0 follower
xload8 p8p p8n vdda 0 follower
xload9 p9p p9n vdda 0 follower
xload10 p10p p10n vdda 0 follower
xload11 p11p p11n vdda 0 follower
xload12 p12p p12n vdda 0 follower
xload13 p13p p13n vdda 0 follower
xload14 p14p p14n vdda 0 follower
xload15 p15p p15n vdda 0 follower
xload16 p16p p16n vdda 0 follower

* swing replica alone for its loop response, vpl loaded like the line's 36 cell loads
vtailstep tailstep 0 dc 1.0 ac 1
xswingstep tailstep vplstep vdda 0 cml_swing
xloadstep loaddrain vplstep vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 m=36
vloaddrain loaddrain 0 {vdd-0.15}

* The VBIC devices need a starting point at ff_cold, or the operating point goes to NaN.
.nodeset v(vtail)=1.3 v(vpl)=0.8 v(xline.xswing.rep)={vdd-0.3} v(xline.xswing.common)=0.65
.nodeset v(xline.xswing.sense_mirror)=0.9 v(xline.xswing.ref_mirror)=0.9 v(xline.xswing.sink)=0.7
.nodeset v(vplstep)=0.8 v(xswingstep.rep)={vdd-0.3} v(xswingstep.common)=0.65
.nodeset v(xswingstep.sense_mirror)=0.9 v(xswingstep.ref_mirror)=0.9 v(xswingstep.sink)=0.7

.control
let currents = vector(6)
let currents[0] = 100u
let currents[1] = 130u
let currents[2] = 170u
let currents[3] = 220u
let currents[4] = 260u
let currents[5] = 300u
let k = 0
while k < 6
  let current = currents[k]
  alter itail dc = $&current
  let rise_first = -1
  let rise_last = -1
  let fall_first = -1
  let fall_last = -1
  tran 2p 5n
  let first = v(p0p)-v(p0n)
  let last = v(p16p)-v(p16n)
  meas tran rise_first when first=0 rise=3
  meas tran rise_last when last=0 rise=3
  meas tran fall_first when first=0 fall=3
  meas tran fall_last when last=0 fall=3
  if rise_first < 0 or rise_last < 0 or fall_first < 0 or fall_last < 0
    echo "error: an edge was not found at itail $&current"
  end
  let delay = (rise_last-rise_first+fall_last-fall_first)/2
  let microamp = current*1e6
  let nanosec = delay*1e9
  meas tran gate avg v(vtail) from=3n to=4n
  meas tran bias avg v(vpl) from=3n to=4n
  meas tran high max v(p8p) from=3n to=5n
  meas tran low min v(p8p) from=3n to=5n
  let swing = high-low
  let drawn = -i(vline)*v(line_vdda)
  meas tran power avg drawn from=3n to=5n
  echo "itail_ua = $&microamp"
  echo "line_delay_ns = $&nanosec"
  echo "vtail_v = $&gate"
  echo "vpl_v = $&bias"
  echo "swing_v = $&swing"
  echo "line_power_w = $&power"
  let k = k + 1
end

* swing loop pole, vpl against a tail gate step at 150 uA
alter itail dc = 150u
op
let gate = v(vtail)
alter vtailstep dc = $&gate
ac dec 40 1e5 1e10
let response = mag(v(vplstep))
let flat = response[0]
let corner_level = flat/sqrt(2)
meas ac swing_pole_hz when response=corner_level fall=1
meas ac peak max response
let peaking_db = 20*log10(peak/flat)
let swing_pole_mhz = swing_pole_hz/1e6
echo "swing_pole_mhz = $&swing_pole_mhz"
echo "swing_peaking_db = $&peaking_db"
if swing_pole_mhz < 100
  echo "FAILED: swing loop pole below 100 MHz"
end
.endc
.end
