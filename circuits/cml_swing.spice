* Swing replica, holds the cell's on-side drain 300 mV below vdda
.subckt cml_swing vtail vpl vdda vss

* half-cell replica
xqrep rep vdda rtail vss npn13G2 Nx=1 le=0.9u selft=0    $ copy of the cell's on-side transistor
xtail rtail vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2    $ unit tail, same drain voltage as in the cell
xload rep vpl vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4    $ copy of one cell load
xshunt vdda rep vss rppd w=1u l=22u    $ copy of the cell's shunt resistor

* swing reference, vdda/6 below vdda
* Six equal rppd segments make the swing a resistor ratio. It follows vdda by 1/6, which is 15 mV over the rail range.
xrtop vdda ref vss rppd w=0.5u l=30u    $ 15 kohm segment, about 20 uA in the string
xrbot1 ref mid1 vss rppd w=0.5u l=30u
xrbot2 mid1 mid2 vss rppd w=0.5u l=30u
xrbot3 mid2 mid3 vss rppd w=0.5u l=30u
xrbot4 mid3 mid4 vss rppd w=0.5u l=30u
xrbot5 mid4 vss vss rppd w=0.5u l=30u

* error amplifier, current-mirror OTA
* vpl must reach down to 0.3 V at ss_hot, so the output is a mirror pair rather than a five-transistor stage.
* The line's delay moves only as fast as vpl, so the amplifier is sized for speed into the 37 load gates
* (about 1.5 pF) and vpl gets no other capacitor. Its tail copies the line's tail, so the loop's gain
* rises with the current at ss_hot, where the replica's own gain is lowest.
xin1 sense_mirror rep common vss sg13_hv_nmos w=20u l=0.5u ng=2    $ 22 uA each at tt
xin2 ref_mirror ref common vss sg13_hv_nmos w=20u l=0.5u ng=2    $ matched to xin1
xtailamp common vtail vss vss sg13_hv_nmos w=2.5u l=0.5u    $ a quarter of a tail unit
xdiode1 sense_mirror sense_mirror vdda vdda sg13_hv_pmos w=10u l=0.4u ng=2    $ shortest hv PMOS, keeps the mirror pole clear of the loop at ff_cold
xdiode2 ref_mirror ref_mirror vdda vdda sg13_hv_pmos w=10u l=0.4u ng=2    $ matched to xdiode1
xsource vpl sense_mirror vdda vdda sg13_hv_pmos w=25u l=0.4u ng=5    $ 1:2.5 mirror into vpl
xcopy sink ref_mirror vdda vdda sg13_hv_pmos w=25u l=0.4u ng=5    $ 1:2.5 mirror into the sink diode
xsinkdiode sink sink vss vss sg13_hv_nmos w=25u l=0.5u ng=5    $ 55 uA at tt
xsink vpl sink vss vss sg13_hv_nmos w=25u l=0.5u ng=5    $ matched to xsinkdiode, wide to reach 0.3 V

* reference bypass
* The string's tap sits at 12 kohm, and xin2's gate kicks it on every step. Holding it to vdda
* lifted the loop's crossover by about 10% at ss_hot.
xcref ref vdda cap_cmim w=20u l=20u    $ 0.6 pF
.ends cml_swing
