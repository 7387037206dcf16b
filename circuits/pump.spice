* pump: cascoded charge pump, current steered between vctl and a buffered dummy
.subckt pump up upb dn dnb vctl vtail vddl vss

* tail current copy
xmtail pref vtail vss vss sg13_hv_nmos w=20u l=1u ng=2
* same unit as a line tail, so Icp follows I_tail

* pmos reference, five units
xmrp prc pref vddl vddl sg13_lv_pmos w=60u l=1u m=5
xmrpc pref vbpc prc vddl sg13_lv_pmos w=60u l=1u m=5
* weak inversion keeps source, cascode and switch within 0.29 V at
* vctl 0.85 V and VDDL 1.14 V
xcpref pref vddl cap_cmim w=18u l=18u

* up replica into the nmos reference
xmcp pcc pref vddl vddl sg13_lv_pmos w=60u l=1u m=4
xmcpc nref vbpc pcc vddl sg13_lv_pmos w=60u l=1u m=4
xmcnc nref vbnc ncc vss sg13_lv_nmos w=8u l=1u m=4
xmcn ncc nref vss vss sg13_lv_nmos w=8u l=1u m=4
* k = 4/5 sets Icp near 110 uA at lock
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
xmup upc pref vddl vddl sg13_lv_pmos w=60u l=1u m=4
xmupc upd vbpc upc vddl sg13_lv_pmos w=60u l=1u m=4
xmupon vctl upb upd vddl sg13_lv_pmos w=8u l=0.13u
xmupoff dummy up upd vddl sg13_lv_pmos w=8u l=0.13u

* down sink and steering
xmdnc dnd vbnc dnc vss sg13_lv_nmos w=8u l=1u m=4
xmdn dnc nref vss vss sg13_lv_nmos w=7.98u l=1u m=4
* 0.25 % narrower than the replica to center the residual mismatch
xmdnon vctl dn dnd vss sg13_lv_nmos w=4u l=0.13u
xmdnoff dummy dnb dnd vss sg13_lv_nmos w=4u l=0.13u

* dummy follower
xmbufa bufd vctl buft vss sg13_lv_nmos w=16u l=1u
xmbufb dummy dummy buft vss sg13_lv_nmos w=16u l=1u
xmbufla bufd bufd vddl vddl sg13_lv_pmos w=8u l=1u
xmbuflb dummy bufd vddl vddl sg13_lv_pmos w=8u l=1u
xmbuft buft nref vss vss sg13_lv_nmos w=8u l=1u
* holds the steered nodes at vctl between pulses, so switching moves
* no charge; the dummy only carries the up/down difference
xcdummy dummy vss cap_cmim w=12u l=12u

.ends pump
