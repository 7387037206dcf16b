* Swing replica, holds the cell's on-side drain 300 mV below vdda
.subckt cml_swing vtail vpl vdda vss

* half-cell replica
xqrep rep vdda rtail vss npn13G2 Nx=1 le=0.96u selft=0    $ copy of the cell's on-side transistor
xtail rtail vtail vss vss sg13_hv_nmos w=20u l=1u ng=2    $ unit tail, same drain voltage as in the cell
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
* The line's delay follows a tail step only as fast as this loop settles, so vpl gets no capacitor beyond the
* 37 load gates. A 10% tail step settles within 1 mV in about 8 ns at tt.
xin1 sense_mirror rep common vss sg13_hv_nmos w=10u l=1u ng=2    $ 22 uA each, wide for gm
xin2 ref_mirror ref common vss sg13_hv_nmos w=10u l=1u ng=2    $ matched to xin1
xrtail common vss vss rppd w=1u l=46u    $ 12 kohm, 44 uA from the 0.53 V source node, needs no start-up
xdiode1 sense_mirror sense_mirror vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2    $ short, so the mirror pole stays clear of the loop at ff_cold
xdiode2 ref_mirror ref_mirror vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2    $ matched to xdiode1
xsource vpl sense_mirror vdda vdda sg13_hv_pmos w=25u l=0.5u ng=5    $ 1:2.5 mirror into vpl, lifts the ss_hot loop above 100 MHz
xcopy sink ref_mirror vdda vdda sg13_hv_pmos w=25u l=0.5u ng=5    $ 1:2.5 mirror into the sink diode
xsinkdiode sink sink vss vss sg13_hv_nmos w=25u l=1u ng=5    $ 55 uA
xsink vpl sink vss vss sg13_hv_nmos w=25u l=1u ng=5    $ matched to xsinkdiode, wide to reach 0.3 V
.ends cml_swing
