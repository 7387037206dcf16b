* loop_filter: filter capacitor with preset switch
.subckt loop_filter vctl preset vpre vddl vss

* switch drives
* The NMOS and PMOS gates turn over together, through two inverters and through a pass gate and an
* inverter, so neither switch opens alone. With presetb from one inverter the PMOS opened an
* inverter delay after the NMOS and left its channel charge on vctl, +3 mV at the release at tt.
xdrvp1 preset_mid preset vddl vddl sg13_lv_pmos w=4u l=0.13u    $ the same load on preset as the pass gate
xdrvn1 preset_mid preset vss vss sg13_lv_nmos w=2u l=0.13u
xdrvp2 gate_n preset_mid vddl vddl sg13_lv_pmos w=8u l=0.13u    $ drives the NMOS switch and the PMOS dummy, about 40 fF
xdrvn2 gate_n preset_mid vss vss sg13_lv_nmos w=4u l=0.13u
xpassp preset_pass vss preset vddl sg13_lv_pmos w=4u l=0.13u    $ one inverter delay
xpassn preset_pass vddl preset vss sg13_lv_nmos w=2u l=0.13u    $ one inverter delay
xdrvp3 gate_p preset_pass vddl vddl sg13_lv_pmos w=8u l=0.13u    $ drives the PMOS switch and the NMOS dummy, about 60 fF
xdrvn3 gate_p preset_pass vss vss sg13_lv_nmos w=4u l=0.13u

* charge dummies
* Each turns on as its switch turns off and takes back the share of that switch's channel charge
* that lands on vctl. The sizes come from loop_filter_release.sp, with vpre behind an estimate of its
* bias node's impedance. Half-size dummies left -0.29, -0.56 and +0.21 mV at tt, ss_hot and ff_cold.
xdumn vctl gate_p vctl vss sg13_lv_nmos w=4.5u l=0.13u
xdump vctl gate_n vctl vddl sg13_lv_pmos w=11u l=0.13u

* preset switch
xswn vctl gate_n vpre vss sg13_lv_nmos w=16u l=0.13u
xswp vctl gate_p vpre vddl sg13_lv_pmos w=32u l=0.13u
* About 250 Ohm at vpre 0.65 V and tt. At ss_hot both devices are weak at mid-rail, and pull-in
* to 5 mV takes about 8 ns (loop_filter_release.sp).

* filter capacitor
xcf vctl vss cap_cmim w=37u l=37.8u    $ 2.17, 2.38 and 1.96 pF at tt, ss_hot and ff_cold with the dummies (model bench), ss_hot's bandwidth 24.5 MHz

.ends loop_filter
