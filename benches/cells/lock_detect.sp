* lock_detect: slow and fast flags for lines from clamp to clamp
.include corner.spice
.include cells.spice

.param line=1n

vsupply vddl 0 {vlogic}

* converter outputs, 30 ps edges through 200 Ohm
vp0 p0_source 0 pulse(0 {vlogic} 0.1n 30p 30p 470p 1n)
rp0 p0_source p0c 200
vp12 p12_source 0 pulse(0 {vlogic} {0.1n+0.75*line} 30p 30p 470p 1n)
rp12 p12_source p12c 200
vp16 p16_source 0 pulse(0 {vlogic} {0.1n+line} 30p 30p 470p 1n)
rp16 p16_source p16c 200

* the PFD supplies up and dn, with the pump's switch gates as its load
vhigh high 0 {vlogic}
xpfd p0c p16c high up upb dn dnb vddl 0 pfd
cup up 0 12f
cupb upb 0 12f
cdn dn 0 12f
cdnb dnb 0 12f
xlock p0c p12c p16c up dn slow fast vddl 0 lock_detect

* synchroniser inputs and wire
cslow slow 0 5f
cfast fast 0 5f

* the latch outputs need a start for the transient's operating point
.nodeset v(up)=0 v(dn)=0 v(upb)={vlogic} v(dnb)={vlogic}

.control
* lines from clamp to clamp; a line more than two taps off must raise its flag, and lines between
* one and two taps off may read either way and are not listed
let failures = 0
foreach delay 0.55n 0.8n 0.85n 0.97n 1n 1.03n 1.15n 1.2n 1.45n
  alterparam line=$delay
  reset
  tran 2p 5.9n 0 2p
  let slow_level = -1
  let fast_level = -1
  meas tran slow_level avg v(slow) from=5.5n to=5.9n
  meas tran fast_level avg v(fast) from=5.5n to=5.9n
  let supply = v(vddl)[0]
  let slow_flag = floor(slow_level/supply + 0.5)
  let fast_flag = floor(fast_level/supply + 0.5)
  let line_delay = $delay
  let expected_slow = line_delay gt 1.125e-9
  let expected_fast = line_delay lt 0.875e-9
  echo "line $delay: slow $&slow_flag fast $&fast_flag"
  if slow_flag ne expected_slow or fast_flag ne expected_fast
    echo "  wrong flag"
    let failures = failures + 1
  end
end
if failures > 0
  echo "lock_detect deck: $&failures lines failed"
end
.endc
.end
