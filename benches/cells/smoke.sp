* smoke test of the kit
.include corner.spice
.include cells.spice
vdd vdd 0 {vlogic}
vin a 0 pulse(0 {vlogic} 0.1n 20p 20p 0.5n 1n)
x1 y1 a vdd 0 sg13g2_inv_1
x2 y2 y1 vdd 0 sg13g2_inv_1
.control
tran 1p 3n
meas tran tpd trig v(a) val=0.6 rise=2 targ v(y2) val=0.6 rise=2
.endc
.end
