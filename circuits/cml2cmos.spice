* CML phase to 1.2 V CMOS converter
.subckt cml2cmos inp inn out aux vbn vdda vddl vss

* HBT preamplifier on VDDA
* Self-heating is off, as in cml_cell: the VBIC thermal node went to NaN in the full-line decks.
* The kit draws each npn13G2 area with 10% sigma whatever its Nx, so matching improves only with
* the number of instances. Two per side is where the line's extra load stops paying for itself.
xpre_p1 pre_n inp pre_tail vss npn13G2 Nx=1 selft=0 $ Nx=1, each instance adds about 1 fF of Cbc to the phase
xpre_p2 pre_n inp pre_tail vss npn13G2 Nx=1 selft=0 $ second instance halves the area variance
xpre_n1 pre_p inn pre_tail vss npn13G2 Nx=1 selft=0 $ matches xpre_p1
xpre_n2 pre_p inn pre_tail vss npn13G2 Nx=1 selft=0 $ matches xpre_p2
xpre_tail pre_tail vbn vss vss sg13_hv_nmos w=5u l=1u m=2 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ two bias units, 100 uA
xload_p vdda pre_p vss rppd w=1u l=11u $ about 3 kohm, 300 mV swing like the line, gain 5.8 at the crossing
xload_n vdda pre_n vss rppd w=1u l=11u $ matches xload_p

* emitter followers
xfollow_p vdda pre_p emit_p vss npn13G2 Nx=1 selft=0 $ Vce 1.19 V at most (ss, -40 C)
xfollow_n vdda pre_n emit_n vss npn13G2 Nx=1 selft=0 $ matches xfollow_p
xsink_p emit_p vbn vss vss sg13_hv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.7u ps=10.7u $ one bias unit
xsink_n emit_n vbn vss vss sg13_hv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.7u ps=10.7u $ matches xsink_p

* emitter clamps
* With the bias dead the followers float their emitters to 1.72 V at ff and 125 C, above the lv
* pair's 1.32 V. These PMOS turn on only when vbn falls and hold the emitters near one threshold.
xclamp_p vss vbn emit_p emit_p sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ off while vbn is up, Vsg 0.23 V at most
xclamp_n vss vbn emit_n emit_n sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xclamp_p

* pair with mirror load on VDDL
xpair_p amp emit_p tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ wide for a low Vgs at ss and -40 C
xpair_n mirror emit_n tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ matches xpair_p
xtail tail vbn vss vss sg13_hv_nmos w=5u l=1u m=6 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ six units, 23 ps faster than four at tt
xload_diode mirror mirror vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ narrow so the mirror node is light and turns off fast
xload_out amp mirror vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches xload_diode

* output stage
* The trip point sits well above amp at balance, so out rises early in the fall of amp. The phase
* consumers use only the rising edge. The falling one comes 354 ps after its input edge at ss_hot.
xdrive_n out amp vss vss sg13_lv_nmos w=0.6u l=0.26u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ weak pull-down raises the trip point, 4x the area of 0.3u/0.13u for matching
xdrive_p out amp vddl vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 7 fF of phase loads plus the aux input

* aux stage, present in every converter
xaux1_n aux_mid out vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u $ small input, about 1.5 fF on out
xaux1_p aux_mid out vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ balanced with xaux1_n
xaux2_n aux aux_mid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout 2.5 from aux_mid
xaux2_p aux aux_mid vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 10 fF of P0 and P16 clock loads
.ends
