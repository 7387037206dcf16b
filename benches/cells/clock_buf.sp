* tile clock buffer slew and delay
.include corner.spice
.include cells.spice
.csparam vtmid={vtile/2} vlmid={vlogic/2} vtlow={vtile*0.1} vthigh={vtile*0.9}

vtile vtile 0 {vtile}
vddl vddl 0 {vlogic}

* Q from a VDDL gate, tile clock load
vsource source 0 pulse(0 {vlogic} 0.5n 50p 50p 1.95n 4n)
xdrive q source vddl 0 sg13g2_inv_1
* enable held high; the retime flop passes it at the first fall of q
xdut q vddl tile_clk vtile vddl 0 clock_buf
cload tile_clk 0 0.5p

.control
tran 1p 12n
meas tran rise_slew trig v(tile_clk) val=$&vtlow rise=1 td=5n targ v(tile_clk) val=$&vthigh rise=1 td=5n
meas tran fall_slew trig v(tile_clk) val=$&vthigh fall=1 td=5n targ v(tile_clk) val=$&vtlow fall=1 td=5n
meas tran rise_delay trig v(q) val=$&vlmid rise=1 td=5n targ v(tile_clk) val=$&vtmid rise=1 td=5n
meas tran fall_delay trig v(q) val=$&vlmid fall=1 td=5n targ v(tile_clk) val=$&vtmid fall=1 td=5n
meas tran supply avg i(vtile) from=0.5n to=4.5n
let rise_slew_ps = rise_slew*1e12
let fall_slew_ps = fall_slew*1e12
let rise_delay_ps = rise_delay*1e12
let fall_delay_ps = fall_delay*1e12
let supply_ma = -supply*1e3
print rise_slew_ps fall_slew_ps rise_delay_ps fall_delay_ps supply_ma
.endc
.end
