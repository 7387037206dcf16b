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
xpair1 outn drive_p common vss sg13_hv_nmos w=40u l=0.45u ng=8    $ wide for a low Vgs, the gate drive is only VDDL
xpair2 outp drive_n common vss sg13_hv_nmos w=40u l=0.45u ng=8    $ matched to xpair1

* neutralization
* Each cap copies the gate-drain overlap of the pair device on the other side. The gate steps are about
* 1.2 V and would otherwise kick the idle output above vdda.
xneutral1 drive_n outn cap_cmim w=3.3u l=3.3u    $ about 16 fF, the overlap of xpair1
xneutral2 drive_p outp cap_cmim w=3.3u l=3.3u    $ matched to xneutral1

* tail
* An hv tail needs about 0.3 V, and with the pair driven from VDDL the common node sits near 0.25 V at ss.
* The tail is lv and in weak inversion, fed through a PMOS mirror from one bias unit, so it saturates
* at 0.2 V at 125 C and lower when cold. A half-width sink carried 40% more than half a unit.
xtailsink tailmirror vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ one bias unit, 50 uA
xtailmirror tailmirror tailmirror vdda vdda sg13_hv_pmos w=10u l=0.5u
xtailsource tailref tailmirror vdda vdda sg13_hv_pmos w=10u l=0.5u
xtaildiode tailref tailref vss vss sg13_lv_nmos w=20u l=1u
xtail common tailref vss vss sg13_lv_nmos w=20u l=1u m=3    $ three times the diode, 150 uA

* loads
xload1 vdda outp vss rppd w=1u l=7.5u    $ 2 kohm, 300 mV at 150 uA
xload2 vdda outn vss rppd w=1u l=7.5u    $ matched to xload1
.ends cmos2cml
