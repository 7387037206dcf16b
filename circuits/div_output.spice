* Divider output: the eighth-rate CML pair to the CMOS logic clock
.subckt div_output inp inn clk_logic vbn vdda vddl vss

* level shift to about 1 V
xshiftp vdda inp shiftp vss npn13G2 Nx=1 selft=0    $ emitter follower, 25 uA
xshiftn vdda inn shiftn vss npn13G2 Nx=1 selft=0    $ matched to xshiftp
xshifttailp shiftp vbn stackp vss sg13_hv_nmos w=5u l=1u ng=1    $ two units in series, half a unit
xshiftstackp stackp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ lower half of the follower tail
xshifttailn shiftn vbn stackn vss sg13_hv_nmos w=5u l=1u ng=1    $ as xshifttailp
xshiftstackn stackn vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ as xshiftstackp
* With the bias dead the followers would float up to 1.74 V on the lv pair's gates at ff, so each
* gets a bleed resistor that holds the gates below 1.32 V (1.26 V at 125 C).
xbleedp shiftp vss vss rhigh w=0.5u l=24u    $ 65 kohm, about 20 uA with the bias dead
xbleedn shiftn vss vss rhigh w=0.5u l=24u    $ matched to xbleedp

* comparator on vddl, current-mirror OTA
* lv devices are safe here because no terminal pair exceeds vddl or the follower output (div8_stress.sp).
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
.ends div_output
