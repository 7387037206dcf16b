* loop_filter: filter capacitor with preset switch
.subckt loop_filter vctl preset vpre vddl vss

* preset complement
xinvp presetb preset vddl vddl sg13_lv_pmos w=4u l=0.13u
xinvn presetb preset vss vss sg13_lv_nmos w=2u l=0.13u

* preset switch
xswn vctl preset vpre vss sg13_lv_nmos w=16u l=0.13u
xswp vctl presetb vpre vddl sg13_lv_pmos w=32u l=0.13u
* about 250 Ohm at vpre 0.65 V and tt; at ss_hot both devices are weak
* at mid-rail and pull-in to 5 mV takes about 8 ns

* filter capacitor
xcf vctl vss cap_cmim w=33u l=33u
* 1.68 pF at tt sets beta near 0.118 with Icp 110 uA and Gm 269 uA/V

.ends loop_filter
