* level shifter delay and static current
.include corner.spice
.include cells.spice
.csparam vtmid={vtile/2} vlmid={vlogic/2}

vtile vtile 0 {vtile}
vddl vddl 0 {vlogic}

* tile-side driver as the replica output, pulse generator load
* The current is read while in is held high and low, which shows the input PMOS leakage at low VTILE.
vsource source 0 pulse(0 {vtile} 0.5n 50p 50p 2n 4n)
xdrive edge source vtile 0 sg13g2_inv_1
xdut edge out vtile vddl 0 level_shift
cload out 0 3f

.control
tran 1p 8n
meas tran rise trig v(edge) val=$&vtmid rise=1 targ v(out) val=$&vlmid rise=1
meas tran fall trig v(edge) val=$&vtmid fall=1 targ v(out) val=$&vlmid fall=1
meas tran idle_low avg i(vddl) from=2.0n to=2.4n
meas tran idle_high avg i(vddl) from=4.0n to=4.4n
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let high_ua = -idle_high*1e6
let low_ua = -idle_low*1e6
print rise_ps fall_ps high_ua low_ua
.endc
.end
