* bias: constant-gm reference with a switched-capacitor resistor
.subckt bias clk vbn vpre vdda vddl vss

* two-phase clock
xinv clkb clk vddl vss sg13g2_inv_1
xnor1 phi1 clkb phi2late vddl vss sg13g2_nor2_1
xnor2 phi2 clk phi1late vddl vss sg13g2_nor2_1
xdly1a phi1mid phi1 vddl vss sg13g2_inv_1
xdly1b phi1late phi1mid vddl vss sg13g2_inv_1
xdly2a phi2mid phi2 vddl vss sg13g2_inv_1
xdly2b phi2late phi2mid vddl vss sg13g2_inv_1
* two inverters of feedback leave about 40 ps between phases, so a
* capacitor never connects vsrc to ground

* beta multiplier core
xmgm gate gate vss vss sg13_lv_nmos w=2u l=1u m=2
* gm device, 25 uA at the vtoi pair current density
xmgm4 vbp gate vsrc vss sg13_lv_nmos w=2u l=1u m=8
* K = 4, so gm = 1/R = f*C_R
xmp1 vbp vbp vdda vdda sg13_hv_pmos w=20u l=0.5u m=2
xmp2 gate vbp vdda vdda sg13_hv_pmos w=20u l=0.5u m=2
* the hv pmos drop holds the lv drains below 1.1 V at VDDA 1.89 V
xcbp vbp vdda cap_cmim w=26u l=26u

* switched-capacitor resistor, two interleaved halves
xswa1 vsrc phi1 capa vss sg13_lv_nmos w=1u l=0.13u
xswa2 capa phi2 vss vss sg13_lv_nmos w=1u l=0.13u
xcra capa vss cap_cmim w=8.72u l=8.72u
xswb1 vsrc phi2 capb vss sg13_lv_nmos w=1u l=0.13u
xswb2 capb phi1 vss vss sg13_lv_nmos w=1u l=0.13u
xcrb capb vss cap_cmim w=8.72u l=8.72u
* 2 x 115 fF at 1 GHz is about 4.4 kOhm
xchold vsrc vss cap_cmim w=13u l=13u
* Keep the hold cap small: above 1/(R*C) the K = 4 device acts as a
* plain 4:1 mirror, and with 2.4 pF here the core rang for 100 ns.

* start-up
xsu1 kick vss vdda vdda sg13_hv_pmos w=0.5u l=4u
xsu2 kick vbn vss vss sg13_hv_nmos w=5u l=1u
xsu3 vbp kick vss vss sg13_hv_nmos w=2u l=1u
* kick stays high until vbn rises, then the weak pull-up loses

* vbn output
xmp3 vbn vbp vdda vdda sg13_hv_pmos w=20u l=0.5u m=4
xmvbn vbn vbn vss vss sg13_hv_nmos w=5u l=1u
* one line tail unit at 50 uA
xcvbn vbn vss cap_cmim w=18u l=18u

* vpre, quarter-scale replica of the vtoi pair
xmp4 vref vbp vdda vdda sg13_hv_pmos w=20u l=0.5u
xmvref vref vref vss vss sg13_lv_nmos w=0.75u l=2u
xmp5 ntail vbp vdda vdda sg13_hv_pmos w=20u l=0.5u
xmtdiode ntail ntail vss vss sg13_lv_nmos w=4u l=1u
xmtail source ntail vss vss sg13_lv_nmos w=4u l=1u m=3
xmvrefin nb vref source vss sg13_lv_nmos w=2u l=1u
xmload nb nb vdda vdda sg13_hv_pmos w=30u l=0.5u
xmp6 vpre vbp vdda vdda sg13_hv_pmos w=20u l=0.5u
xmin vpre vpre source vss sg13_lv_nmos w=2u l=1u
* a third of the tail through the vctl-side device is the vtoi
* operating point at 150 uA
xcvpre vpre vss cap_cmim w=18u l=18u

.ends bias
