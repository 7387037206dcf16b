* lock_detect: p16c offsets at which each flag turns on
.include corner.spice
.include cells.spice

.param offset=0

vsupply vddl 0 {vlogic}

* in-lock phases with p16c moved by offset
vp0 p0_source 0 pulse(0 {vlogic} 0.1n 30p 30p 470p 1n)
rp0 p0_source p0c 200
vp12 p12_source 0 pulse(0 {vlogic} {0.85n+0.75*offset} 30p 30p 470p 1n)
rp12 p12_source p12c 200
vp16 p16_source 0 pulse(0 {vlogic} {1.1n+offset} 30p 30p 470p 1n)
rp16 p16_source p16c 200

* the PFD supplies up and dn, with the pump's switch gates as its load
vhigh high 0 {vlogic}
xpfd p0c p16c high up upb dn dnb vddl 0 pfd
cup up 0 12f
cupb upb 0 12f
cdn dn 0 12f
cdnb dnb 0 12f
xlock p0c p12c p16c up dn slow fast vddl 0 lock_detect

cslow slow 0 5f
cfast fast 0 5f

* the latch outputs need a start for the transient's operating point
.nodeset v(up)=0 v(dn)=0 v(upb)={vlogic} v(dnb)={vlogic}

.control
* results live in the constant plot, so they survive each new transient
let slow_threshold_ps = 0
let fast_threshold_ps = 0
let high_end = 0
let low_end = 0
let side_flip_ps = 0

* bisection to 1 ps for each flag
foreach flag slow fast
  let flagged_end = 125e-12
  let clear_end = 0
  if $flag eq fast
    let flagged_end = -125e-12
  end
  repeat 7
    let middle = (flagged_end + clear_end)/2
    alterparam offset=$&middle
    reset
    tran 2p 3.4n 0 2p
    meas tran level avg v($flag) from=3.1n to=3.4n
    let supply = v(vddl)[0]
    if level > supply/2
      let flagged_end = middle
    else
      let clear_end = middle
    end
  end
  let {$flag}_threshold_ps = (flagged_end + clear_end)/2*1e12
  let {$flag}_margin_lock_ps = abs({$flag}_threshold_ps)
  let {$flag}_margin_taps_ps = 125 - abs({$flag}_threshold_ps)
  print {$flag}_threshold_ps {$flag}_margin_lock_ps {$flag}_margin_taps_ps
  if {$flag}_margin_lock_ps < 30 or {$flag}_margin_taps_ps < 0
    echo "$flag threshold failed its margins"
  end
end

* the side sampler decides only at the clamps, 450 ps off, so its flip must stay within 200 ps of lock
let high_end = 300e-12
let low_end = -300e-12
repeat 8
  let middle = (high_end + low_end)/2
  alterparam offset=$&middle
  reset
  tran 2p 3.4n 0 2p
  meas tran level avg v(xlock.side_late) from=3.1n to=3.4n
  let supply = v(vddl)[0]
  if level > supply/2
    let high_end = middle
  else
    let low_end = middle
  end
end
let side_flip_ps = (high_end + low_end)/2*1e12
print side_flip_ps
if abs(side_flip_ps) > 200
  echo "side sampler failed its margins"
end
.endc
.end
