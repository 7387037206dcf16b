* vtoi: control voltage to CML tail current
.subckt vtoi vctl vtail vbn vdda vss

* reference current
xmref pref vbn vss vss sg13_hv_nmos w=5u l=1u
xmpref pref pref vdda vdda sg13_hv_pmos w=40u l=0.5u
* wide hv pmos keeps Vsg near 1 V, so the copies into vtail still
* saturate with vtail at 1.5 V

* floor current
xmfloor vtail pref vdda vdda sg13_hv_pmos w=40u l=0.5u m=2
* 100 uA floor is the low clamp

* reference gate for the pair
xmrefsrc vref pref vdda vdda sg13_hv_pmos w=10u l=0.5u
xmvref vref vref vss vss sg13_lv_nmos w=0.75u l=2u
* about 0.7 V at 12.5 uA, which puts 150 uA near vctl 0.63 V

* pair tail
xmtsrc ntail pref vdda vdda sg13_hv_pmos w=10u l=0.5u
xmtdiode ntail ntail vss vss sg13_lv_nmos w=4u l=1u
xmtail source ntail vss vss sg13_lv_nmos w=4u l=1u m=12
* 150 uA steering range is the high clamp, Vds near 0.1 V

* input pair
xmin na vctl source vss sg13_lv_nmos w=2u l=1u m=4
xmvrefin nb vref source vss sg13_lv_nmos w=2u l=1u m=4
* same unit and current density as the bias gm device, so gm
* follows f*C_R
xmloada na na vdda vdda sg13_hv_pmos w=40u l=0.5u m=3
xmloadb nb nb vdda vdda sg13_hv_pmos w=40u l=0.5u m=3
xbleeda na vbn vss vss sg13_hv_nmos w=0.5u l=2u
xbleedb nb vbn vss vss sg13_hv_nmos w=0.5u l=2u
* a few uA of bleed keeps each load on when its side is steered off,
* so the lv pair drains stay near 1.1 V at VDDA 1.89 V

* steered current into vtail
xmout vtail na vdda vdda sg13_hv_pmos w=40u l=0.5u m=3

* output diode, one line tail
xmdiode vtail vtail vss vss sg13_hv_nmos w=20u l=1u ng=2
xcdec vtail vss cap_cmim w=18u l=18u
* 0.5 pF against tail kicks; with the diode and 20 gates it is a pole
* near 60 MHz, three times the loop bandwidth

.ends vtoi
