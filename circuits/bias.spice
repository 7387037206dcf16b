* bias: constant-gm reference with a switched-capacitor resistor
.subckt bias clk vbn vpre vdda vddl vss

* two-phase clock
* Each phase is buffered, because a nor2_1 alone reached only 0.92 V in a 300 ps phase at ss_hot
* and left the switches half on. The feedback is taken after the buffers, so a phase starts only
* when the other has fallen at the switch gates.
xinv clkb clk vddl vss sg13g2_inv_1
xnor1 phi1nor clkb phi2 vddl vss sg13g2_nor2_1
xnor2 phi2nor clk phi1 vddl vss sg13g2_nor2_1
xbuf1 phi1 phi1nor vddl vss sg13g2_buf_2
xbuf2 phi2 phi2nor vddl vss sg13g2_buf_2

* beta multiplier core
xmgm gate gate vss vss sg13_lv_nmos w=2u l=1u m=2
* gm device, 26 uA at tt in two units of the vtoi pair's size
xmgm4 d4 gate vsrc vss sg13_lv_nmos w=2u l=1u m=8
* K = 4, so gm = 1/R = f*C_R
xcas4 vbp vcas d4 vss sg13_hv_nmos w=10u l=0.45u    $ guards the K = 4 drain, which would follow vbp to 1.5 V
xmp1 vbp vbp vdda vdda sg13_hv_pmos w=20u l=0.5u m=2
xmp2 gate vbp vdda vdda sg13_hv_pmos w=20u l=0.5u m=2
xcbp vbp vdda cap_cmim w=15u l=15u    $ 0.34 pF, enough against ringing and small enough for a 50 ns start at ss_hot

* cascode gate
* The divider needs no bias, so the cascodes guard the lv drains while the reference is stopped.
* It is kept fast and without a capacitor, because it sets how quickly the core can restart.
xrcastop vdda vcas vss rhigh w=0.5u l=20u    $ vcas at 2/3 of vdda, 1.26 V at 1.89 V
xrcasbot vcas vss vss rhigh w=0.5u l=40u    $ about 11 uA, settles in 2 ns

* switched-capacitor resistor, two interleaved halves
* The switches must settle the capacitors fully within a phase at ss_hot, or the resistor moves
* less charge and gm falls. At 8u the time constant is about 40 ps there.
xswa1 vsrc phi1 capa vss sg13_lv_nmos w=8u l=0.13u
xswa2 capa phi2 vss vss sg13_lv_nmos w=8u l=0.13u
xcra capa vss cap_cmim w=8.72u l=8.72u
xswb1 vsrc phi2 capb vss sg13_lv_nmos w=8u l=0.13u
xswb2 capb phi1 vss vss sg13_lv_nmos w=8u l=0.13u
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
* Three units in the diode, so vbn settles in about 6 ns against the 2.5 pF of unit gates that the
* converters and the V-to-I hang on it. One unit gave 18 ns and held every restart back.
xmp3 vbn vbp vdda vdda sg13_hv_pmos w=20u l=0.5u m=12
xmvbn vbn vbn vss vss sg13_hv_nmos w=5u l=1u m=3    $ each unit at 50 uA
xcvbn vbn vss cap_cmim w=18u l=18u

* vpre, quarter-scale replica of the vtoi pair
xmp4 vref vbp vdda vdda sg13_hv_pmos w=20u l=0.5u
xmvref vref vref vss vss sg13_lv_nmos w=1u l=3u    $ as in the vtoi
xmp5 ntail vbp vdda vdda sg13_hv_pmos w=20u l=0.5u
xmtdiode ntail ntail vss vss sg13_lv_nmos w=16u l=1u
xmtail source ntail vss vss sg13_lv_nmos w=68u l=1u    $ 4.25 times the diode, a quarter of the vtoi's steered current
xmvrefin nbl vref source vss sg13_lv_nmos w=2u l=1u
xcasr nb vcas nbl vss sg13_hv_nmos w=10u l=0.45u    $ as in the vtoi, guards the drain while nb floats up
xmload nb nb vdda vdda sg13_hv_pmos w=30u l=0.5u
xmp6 vpre vbp vdda vdda sg13_hv_pmos w=21u l=0.5u    $ 21u, not 25u, keeps the preset near 1 ns with the 20u cell load at ss_hot
xmin vpre vpre source vss sg13_lv_nmos w=1u l=1u    $ half a pair unit lifts vpre to the vtoi's 1 ns current
* About 13 of 44 uA through the vctl side, on half a unit, puts vpre near the vtoi's 1 ns current at tt.
xcvpre vpre vss cap_cmim w=18u l=18u

.ends bias
