* pump: cascoded charge pump, current steered between vctl and a buffered dummy
.subckt pump up upb dn dnb vctl vtail vddl vss

* pump ratio
* Icp is icp_units/5 of the tail copy's current. Every device that carries Icp is icp_units units
* in parallel, so this line alone sets k.
.param icp_units=4

* tail current copy
* A plain copy of the line's tail unit in cml_cell, so Icp follows I_tail. Keep it equal to that unit.
xmtail pref vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2

* pmos reference, five units
xmrp prc pref vddl vddl sg13_lv_pmos w=60u l=1u m=5
xmrpc pref vbpc prc vddl sg13_lv_pmos w=60u l=1u m=5
* weak inversion keeps source, cascode and switch within 0.29 V at
* vctl 0.85 V and VDDL 1.14 V
xcpref pref vddl cap_cmim w=18u l=18u

* up replica into the nmos reference
xmcp pcc pref vddl vddl sg13_lv_pmos w=60u l=1u m={icp_units}
xmcpc nref vbpc pcc vddl sg13_lv_pmos w=60u l=1u m={icp_units}
xmcnc nref vbnc ncc vss sg13_lv_nmos w=8u l=1u m={icp_units}
xmcn ncc nref vss vss sg13_lv_nmos w=8u l=1u m={icp_units}
xcnref nref vss cap_cmim w=18u l=18u

* cascode gates
xmbpc vbpc vbpc vddl vddl sg13_lv_pmos w=2.6u l=1u
xmbpcs vbpc nref vss vss sg13_lv_nmos w=8u l=1u
xmbnc vbnc vbnc vss vss sg13_lv_nmos w=1.5u l=1u
xmbncs vbnc pref vddl vddl sg13_lv_pmos w=60u l=1u
* vbpc near VDDL - 0.88 V and vbnc near 0.6 V gave the flattest match
* over vctl 0.35 to 0.85 V
xcvbpc vbpc vddl cap_cmim w=12u l=12u

* start-up
* The cascode bias loop also rests with vbpc at the rail, where the reference cascode is off and the
* tail copy pulls pref to ground. While pref is low the kick node is high and pulls vbpc down until
* the reference carries current. The kick senses pref rather than nref because nref runs at 0.37 V,
* on the trip point, and held the kick half on. pref runs at 0.5 to 0.6 V.
xmkickp kick pref vddl vddl sg13_lv_pmos w=0.3u l=2u    $ weak, so the trip point sits near 0.3 V
xmkickn kick pref vss vss sg13_lv_nmos w=2u l=0.13u    $ strong, holds kick low once pref is alive
xmkick vbpc kick vss vss sg13_lv_nmos w=4u l=0.13u    $ pulls vbpc down only while kick is high
xcvbnc vbnc vss cap_cmim w=12u l=12u

* up source and steering
xmup upc pref vddl vddl sg13_lv_pmos w=60u l=1u m={icp_units}
xmupc upd vbpc upc vddl sg13_lv_pmos w=60u l=1u m={icp_units}
xmupon vctl upb upd vddl sg13_lv_pmos w=8u l=0.13u
xmupoff dummy up upd vddl sg13_lv_pmos w=8u l=0.13u

* down sink and steering
xmdnc dnd vbnc dnc vss sg13_lv_nmos w=8u l=1u m={icp_units}
xmdn dnc nref vss vss sg13_lv_nmos w=7.98u l=1u m={icp_units}
* 0.25 % narrower than the replica to center the residual mismatch
* The DN switches are as wide as the UP switches. At 4u they dropped 0.36 V at the ss_hot lock, the
* DN cascode followed dnd through every handover, and the pump gave +1.45 fC a cycle at zero error.
xmdnon vctl dn dnd vss sg13_lv_nmos w=8u l=0.13u
xmdnoff dummy dnb dnd vss sg13_lv_nmos w=8u l=0.13u

* dummy amplifier
* Both switches of a pair conduct during each handover, so any offset between dummy and vctl
* moves charge. The single-stage follower sat 27 mV low at the ss_hot lock (-2.4 fC a cycle),
* because its mirror drains sat 0.24 V apart. The second stage holds the offset near 1 mV.
xmbufa bufd dummy buft vss sg13_lv_nmos w=16u l=1u
xmbufb bufo vctl buft vss sg13_lv_nmos w=16u l=1u
xmbufla bufd bufd vddl vddl sg13_lv_pmos w=8u l=1u m=4
xmbuflb bufo bufd vddl vddl sg13_lv_pmos w=8u l=1u m=4
xmbuft buft nref vss vss sg13_lv_nmos w=8u l=1u
* The wide PMOS are parallel units. A single 64u output device needed 0.12 V more gate drive than
* a single 32u mirror device at the same current density, which pulled bufo down and put the
* input pair in triode.
xmbufo dummy bufo vddl vddl sg13_lv_pmos w=16u l=1u m=4
xmbufs dummy nref vss vss sg13_lv_nmos w=8u l=1u

* compensation
* The resistor in series with the Miller capacitor is needed. Without it the loop peaked by 29 dB
* at 90 MHz at ff_cold and beat against the 1 GHz pulses.
xcbuf bufo bufz cap_cmim w=30u l=30u
xrbuf bufz dummy vss rppd w=1u l=14u
xcdummy dummy vss cap_cmim w=12u l=12u

.ends pump
