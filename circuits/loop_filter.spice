* loop_filter: filter capacitor with preset switch
.subckt loop_filter vctl preset vpre vddl vss

* preset complement
xinvp presetb preset vddl vddl sg13_lv_pmos w=4u l=0.13u
xinvn presetb preset vss vss sg13_lv_nmos w=2u l=0.13u

* preset switch
xswn vctl preset vpre vss sg13_lv_nmos w=16u l=0.13u
xswp vctl presetb vpre vddl sg13_lv_pmos w=32u l=0.13u
* About 250 Ohm at vpre 0.65 V and tt. At ss_hot both devices are weak at mid-rail, and pull-in
* to 5 mV takes 6 to 8 ns.

* filter capacitor
xcf vctl vss cap_cmim w=37u l=37u    $ 2.10 pF at tt, 2.30 at ss_hot and 1.89 at ff_cold (model bench), for 17.5 and 23.1 MHz at tt and ff_cold

.ends loop_filter
