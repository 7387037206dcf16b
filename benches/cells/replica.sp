* replica delay against code
.include corner.spice
.include cells.spice

.param code=0 half=14n
.csparam vtmid={vtile/2} vlmid={vlogic/2}
.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)'
.param bit5='floor(code/32)-2*floor(code/64)'
.param bit6='floor(code/64)-2*floor(code/128)'
.param bit7='floor(code/128)-2*floor(code/256)'
.param bit8='floor(code/256)-2*floor(code/512)'

* supplies and static code
vtile vtile 0 {vtile}
vddl vddl 0 {vlogic}
vcode0 code0 0 {bit0*vlogic}
vcode1 code1 0 {bit1*vlogic}
vcode2 code2 0 {bit2*vlogic}
vcode3 code3 0 {bit3*vlogic}
vcode4 code4 0 {bit4*vlogic}
vcode5 code5 0 {bit5*vlogic}
vcode6 code6 0 {bit6*vlogic}
vcode7 code7 0 {bit7*vlogic}
vcode8 code8 0 {bit8*vlogic}

* launch from a VDDL gate, shifted output as the pulse generator sees it
vlaunch launch 0 pulse(0 {vlogic} 0.5n 20p 20p {half} {2*half+1n})
xdrive qn launch vddl 0 sg13g2_inv_1
xq q qn vddl 0 sg13g2_inv_1
xdut q code0 code1 code2 code3 code4 code5 code6 code7 code8 out vtile vddl 0 replica
xshift out shifted vtile vddl 0 level_shift
cpulse shifted 0 3f

.control
* A code that fails to measure prints -1.
let codes = vector(8)
compose codes values 0 16 32 64 128 256 511 271
let count = 0
while count < 8
  let c = codes[count]
  alterparam code = $&c
  reset
  tran 5p 29.5n
  let rise = -1e-12
  let fall = -1e-12
  meas tran rise trig v(q) val=$&vlmid rise=1 targ v(out) val=$&vtmid rise=1
  meas tran fall trig v(q) val=$&vlmid fall=1 targ v(out) val=$&vtmid fall=1
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  echo "row code $&c rise_ps $&rise_ps fall_ps $&fall_ps"
  let count = count + 1
end
.endc
.end
