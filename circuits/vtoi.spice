* vtoi: control voltage to CML tail current
.subckt vtoi vctl vtail vbn vdda vss

* reference current
xmref pref vbn vss vss sg13_hv_nmos w=5u l=1u    $ one bias unit, 50 uA at tt
xmpref pref pref vdda vdda sg13_hv_pmos w=40u l=0.5u    $ wide, keeps Vsg near 0.8 V for output headroom

* floor current
* At a fixed tail current the line's delay grows only about 1.3 times from -40 to 125 C, while the
* bias unit doubles, so the floor is part unit and part a current that falls with temperature: an lv
* NMOS's gate-source voltage in weak inversion, held across an rppd by a follower. That voltage also
* sits higher at ss, where the line is slowest at a given current, and it does not follow vdda. The
* split keeps the line's longest delay at 1.28 to 1.47 ns at every crossing of process, rail and
* temperature (make line-range).
xmfloor vtail pref vdda vdda sg13_hv_pmos w=58.6u l=0.5u    $ 1.465 units, the part that rises with temperature
xmcfeed cb pref vdda vdda sg13_hv_pmos w=4u l=0.5u    $ a tenth of a unit into the sensing device
xmcsense cb ca vss vss sg13_lv_nmos w=20u l=1u    $ weak inversion, Vgs 0.10 to 0.27 V, falls with temperature
xmcfollow cd cb ca vss sg13_lv_nmos w=10u l=1u    $ follower holds the sensing Vgs across xrctat
xrctat ca vss vss rppd w=0.5u l=30u    $ 15.6 kohm, 12.5 uA at tt
xccas cc vcas cd vss sg13_hv_nmos w=10u l=0.45u    $ keeps the follower's lv drain under 1 V at 1.89 V
xmcdiode cc cc vdda vdda sg13_hv_pmos w=10u l=0.5u    $ a quarter of the copy's width, so the branch draws a quarter of the floor it gives
xmcout vtail cc vdda vdda sg13_hv_pmos w=40u l=0.5u    $ four copies, 50 uA at tt and 26 to 65 uA over the crossings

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
