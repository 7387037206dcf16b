* vtoi: control voltage to CML tail current
.subckt vtoi vctl vtail vbn vdda vss

* reference current
xmref pref vbn vss vss sg13_hv_nmos w=5u l=1u    $ one bias unit, 50 uA at tt
xmpref pref pref vdda vdda sg13_hv_pmos w=40u l=0.5u    $ wide, keeps Vsg near 0.8 V for output headroom

* floor current
* The bias unit grows about 2 times from ff_cold to ss_hot, and the line's 1 ns current much less,
* so part of the floor comes from a resistor on vdda, which falls at ss_hot and rises at ff_cold.
* The split between the two gives ss_hot as much floor as its 1.28 ns end allows, while the floor at
* ff_cold, whose end has the least margin, stays near 112 uA.
xmfloor vtail pref vdda vdda sg13_hv_pmos w=66.9u l=0.5u    $ 1.67 units, one tail's share
xmsupply prefv prefv vdda vdda sg13_hv_pmos w=10u l=0.5u
xrsupply prefv vss vss rppd w=0.5u l=110u    $ 59 kohm
xmfloorv vtail prefv vdda vdda sg13_hv_pmos w=7.5u l=0.5u m=3    $ 37 uA at tt

* cascode gate
* The divider needs no bias, so the cascodes guard the lv pair before the reference runs. It gets
* no capacitor, because with 0.15 pF and 4 uA it took 20 ns to settle and slowed every restart.
xrcastop vdda vcas vss rhigh w=0.5u l=8.6u    $ vcas at 0.87 of vdda, keeps the pair out of triode at ss_hot
xrcasbot vcas vss vss rhigh w=0.5u l=57.4u    $ about 10 uA, settles in 4 ns with the cascode gates

* reference gate for the pair
xmrefsrc vref pref vdda vdda sg13_hv_pmos w=10u l=0.5u    $ quarter unit, 12.5 uA
xmvref vref vref vss vss sg13_lv_nmos w=1u l=3u    $ long, so the pair's source sits high enough for its tail at ss_hot

* pair tail
* The tail gates hold about 2 pF and sit in weak inversion, so the diode's own current sets how fast
* they charge from zero. A quarter unit took over 40 ns at ff_cold (vtoi_start.sp), so it gets half a unit.
xmtsrc ntail pref vdda vdda sg13_hv_pmos w=20u l=0.5u    $ half unit, 25 uA
xmtdiode ntail ntail vss vss sg13_lv_nmos w=16u l=1u m=2    $ two fingers, a single 32u device does not match the tail's 16u
xmtail source ntail vss vss sg13_lv_nmos w=16u l=1u m=17    $ 4.25 units steered, so ss_hot still reaches its short end

* input pair
xmin da vctl source vss sg13_lv_nmos w=2u l=1u m=4    $ same unit as the bias gm device, so gm follows f*C_R
xmvrefin db vref source vss sg13_lv_nmos w=2u l=1u m=4    $ matched to xmin

* cascodes
* The lv drains sit at 0.55 to 0.85 V in operation (vtoi.sp). A side that is off would let its drain float up to
* vcas less a subthreshold Vgs, so each drain has a resistor bleed that keeps its cascode on.
xcasa na vcas da vss sg13_hv_nmos w=40u l=0.45u ng=4    $ wide, a low Vgs leaves the pair out of triode
xcasb vdda vcas db vss sg13_hv_nmos w=40u l=0.45u ng=4    $ the reference side needs only its drain voltage
xbleeda da vss vss rhigh w=0.5u l=180u    $ about 1.5 uA, also keeps the load on when vctl is low
xbleedb db vss vss rhigh w=0.5u l=180u

* load and steered current into vtail
xmload na na vdda vdda sg13_hv_pmos w=40u l=0.5u    $ one unit only, a light na node
xmout vtail na vdda vdda sg13_hv_pmos w=40u l=0.5u    $ 1:1 into the diode

* output diode
* One tail unit, so each tail carries the diode's current. The short 10u/0.5u unit keeps the vtail
* pole fast with a single diode. No extra capacitor is placed here.
xmdiode vtail vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2

.ends vtoi
