* CML phase to 1.2 V CMOS converter
.subckt cml2cmos inp inn out aux vbn vdda vddl vss

* emitter followers on VDDA
* Self-heating is off, as in cml_cell: the VBIC thermal node went to NaN in the full-line decks.
xfollow_p vdda inp emit_p vss npn13G2 Nx=1 selft=0 $ smallest HBT keeps the line load light and equal, Vce 1.13 V max (ff_cold)
xfollow_n vdda inn emit_n vss npn13G2 Nx=1 selft=0 $ same as xfollow_p
xsink_p emit_p vbn vss vss sg13_hv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.7u ps=10.7u $ bias unit, 50 uA slews the pair gates faster than the input edge
xsink_n emit_n vbn vss vss sg13_hv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.7u ps=10.7u $ same as xsink_p

* pair with mirror load on VDDL
* The emitters sit near 0.88 V, so the tail is left with about 0.2 V and
* carries about 150 uA of its nominal 200 uA. We keep the pair small and short
* for speed and pay for it in offset. Pelgrom with 3.9 mV*um gives 8.8 mV for
* the pair, about 1.9 ps at the 4.7 mV/ps pin slope. The kit's mismatch models
* give about 3.4 ps sigma for the whole converter, in similar parts from the
* pair, the mirror, the driver and the followers.
xpair_p amp emit_p tail vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ Vgs 0.67 V at 75 uA, small drain on amp
xpair_n mirror emit_n tail vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches xpair_p
xtail tail vbn vss vss sg13_hv_nmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ m=4, the fourth unit brings the ss_hot rise delay under 120 ps
xload_diode mirror mirror vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ narrow so the mirror node is light and turns off fast
xload_out amp mirror vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches xload_diode

* output stage
* The trip point is set near 0.7 V, well above amp at balance (0.40 V), so out
* rises early in the fall of amp. The phase consumers use the rising edge. The
* falling edge comes through the mirror and lags it by about 60 ps at tt and
* 130 ps at ss_hot.
xdrive_n out amp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-down raises the trip point
xdrive_p out amp vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 7 fF of phase loads plus the aux input

* aux stage, present in every converter
xaux1_n aux_mid out vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u $ small input, about 1.5 fF on out
xaux1_p aux_mid out vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ balanced with xaux1_n
xaux2_n aux aux_mid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout 2.5 from aux_mid
xaux2_p aux aux_mid vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 10 fF of P0 and P16 clock loads
.ends
