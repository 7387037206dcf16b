* gate capacitance of sg13_lv devices per micron of width
.include corner.spice
.include cells.spice
vg g 0 pwl(0 0 1n {vlogic})
vn gn g 0
vp gp g 0
xn 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp d gp s s sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
vs s 0 {vlogic}
vd d 0 {vlogic}
.control
tran 5p 1n
meas tran in_avg avg i(vn) from=0.05n to=0.95n
meas tran ip_avg avg i(vp) from=0.05n to=0.95n
print in_avg*1n/1.2 ip_avg*1n/1.2
.endc
.end
