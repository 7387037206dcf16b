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

xlock p0c p12c p16c 0 0 slow fast vddl 0 lock_detect

* synchroniser inputs and wire
cslow slow 0 5f
cfast fast 0 5f

.control
foreach delay 0.55n 0.8n 0.875n 1n 1.125n 1.2n 1.45n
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
  echo "line $delay"
  print slow_flag fast_flag
end
.endc
.end
