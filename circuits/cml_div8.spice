* CML divide-by-8 with a CMOS output for the logic clock
.subckt cml_div8 inp inn clk_logic vbn vdda vddl vss

* three CML halvings
xhalf1 inp inn halfp halfn vbn vdda vss cml_div2
xhalf2 halfp halfn quarterp quartern vbn vdda vss cml_div2
xhalf3 quarterp quartern eighthp eighthn vbn vdda vss cml_div2

* level shift to about 1 V
xshiftp vdda eighthp shiftp vss npn13G2 Nx=1 selft=0    $ emitter follower, 25 uA
xshiftn vdda eighthn shiftn vss npn13G2 Nx=1 selft=0    $ matched to xshiftp
xshifttailp shiftp vbn stackp vss sg13_hv_nmos w=5u l=1u ng=1    $ two units in series, half a unit
xshiftstackp stackp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1
xshifttailn shiftn vbn stackn vss sg13_hv_nmos w=5u l=1u ng=1
xshiftstackn stackn vbn vss vss sg13_hv_nmos w=5u l=1u ng=1

* comparator on vddl, current-mirror OTA
* lv devices are safe here because no terminal pair exceeds vddl or the 1.05 V follower output.
xpair1 mirrorp shiftp common vss sg13_lv_nmos w=2u l=0.25u ng=1    $ 25 uA each, 300 mV switches it fully
xpair2 mirrorn shiftn common vss sg13_lv_nmos w=2u l=0.25u ng=1    $ matched to xpair1
xtail common vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ one bias unit, 50 uA
xdiodep mirrorp mirrorp vddl vddl sg13_lv_pmos w=2u l=0.25u ng=1    $ 25 uA
xdioden mirrorn mirrorn vddl vddl sg13_lv_pmos w=2u l=0.25u ng=1    $ matched to xdiodep
xsource swing mirrorp vddl vddl sg13_lv_pmos w=2u l=0.25u ng=1    $ 1:1 into the output node
xcopy sink mirrorn vddl vddl sg13_lv_pmos w=2u l=0.25u ng=1    $ 1:1 into the sink diode
xsinkdiode sink sink vss vss sg13_lv_nmos w=1u l=0.25u ng=1    $ 25 uA
xsink swing sink vss vss sg13_lv_nmos w=1u l=0.25u ng=1    $ matched to xsinkdiode

* logic drive
xsquare squared swing vddl vss sg13g2_inv_1    $ restores the slow comparator edge
xdrive clk_logic squared vddl vss sg13g2_inv_4    $ drives the logic clock tree input
.ends cml_div8
