* CMOS reference to CML levels for the line and the divider
.subckt cmos2cml in outp outn vbn vdda vddl vss

* complementary gate drive
* The true side passes a transmission gate that is always on, so both sides have two stages of about
* equal delay. With a skew of one inverter, the first gate step kicked the idle output 170 mV above vdda.
xsplit inverted in vddl vss sg13g2_inv_2    $ true side, first stage
xpassn passed vddl in vss sg13_lv_nmos w=1u l=0.13u ng=1    $ stands in for one inverter delay
xpassp passed vss in vddl sg13_lv_pmos w=2u l=0.13u ng=1    $ matched to xpassn
xtrue drive_p inverted vddl vss sg13g2_inv_4    $ about 25 fF of pair gate in 20 ps
xcomplement drive_n passed vddl vss sg13g2_inv_4    $ matched to xtrue

* steering pair
* hv devices because the drains sit at vdda while the gates can be at 0 V.
xpair1 outn drive_p common vss sg13_hv_nmos w=10u l=0.45u ng=2    $ switches 150 uA fully with 1.14 V of gate drive at ss_hot
xpair2 outp drive_n common vss sg13_hv_nmos w=10u l=0.45u ng=2    $ matched to xpair1

* neutralization
* Each cap copies the gate-drain overlap of the pair device on the other side. The gate steps are about
* 1.2 V and would otherwise kick the idle output above vdda.
xneutral1 drive_n outn cap_cmim w=1.65u l=1.65u    $ about 4 fF, the overlap of xpair1
xneutral2 drive_p outp cap_cmim w=1.65u l=1.65u    $ matched to xneutral1

* tail
xtail common vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=3    $ three bias units, 150 uA

* loads
xload1 vdda outp vss rppd w=1u l=7.5u    $ 2 kohm, 300 mV at 150 uA
xload2 vdda outn vss rppd w=1u l=7.5u    $ matched to xload1
.ends cmos2cml
