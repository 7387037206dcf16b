* Tunable replica of the tile critical path, on the tile supply
.subckt replica in code0 code1 code2 code3 code4 code5 code6 code7 code8 out vtile vddl vss

* code level shifters
* The pull-downs must overpower the cross-coupled PMOS when VTILE sits up to 120 mV above VDDL, so the PMOS are long and narrow.
xinvert0_p code0_n code0 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert0_n code0_n code0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink0_n select0_n code0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink0 select0 code0_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep0_n select0_n select0 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep0 select0 select0_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert1_p code1_n code1 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert1_n code1_n code1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink1_n select1_n code1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink1 select1 code1_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep1_n select1_n select1 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep1 select1 select1_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert2_p code2_n code2 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert2_n code2_n code2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink2_n select2_n code2 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink2 select2 code2_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep2_n select2_n select2 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep2 select2 select2_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert3_p code3_n code3 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert3_n code3_n code3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink3_n select3_n code3 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink3 select3 code3_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep3_n select3_n select3 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep3 select3 select3_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert4_p code4_n code4 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert4_n code4_n code4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink4_n select4_n code4 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink4 select4 code4_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep4_n select4_n select4 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep4 select4 select4_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert5_p code5_n code5 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert5_n code5_n code5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink5_n select5_n code5 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink5 select5 code5_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep5_n select5_n select5 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep5 select5 select5_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert6_p code6_n code6 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert6_n code6_n code6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink6_n select6_n code6 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink6 select6 code6_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep6_n select6_n select6 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep6 select6 select6_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert7_p code7_n code7 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert7_n code7_n code7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink7_n select7_n code7 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink7 select7 code7_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep7_n select7_n select7 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep7 select7 select7_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

xinvert8_p code8_n code8 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xinvert8_n code8_n code8 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ static, minimum
xsink8_n select8_n code8 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xsink8 select8 code8_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ 4x keeper current at 1.14 V gate
xkeep8_n select8_n select8 vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xkeep8 select8 select8_n vtile vtile sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper

* inverter chain
* Both banks are wire loads switched onto the nodes of this chain. Binary sections bypassed by kit muxes cost 65 to 95 ps
* per level here and put code 0 at 550 ps at tt, so we switch loads instead and keep code 0 to the bare chain.
xstage1 node1 in vtile vss sg13g2_inv_1
xstage2 node2 node1 vtile vss sg13g2_inv_1
xstage3 node3 node2 vtile vss sg13g2_inv_1
xstage4 node4 node3 vtile vss sg13g2_inv_1
xstage5 node5 node4 vtile vss sg13g2_inv_1
xstage6 node6 node5 vtile vss sg13g2_inv_1
xstage7 node7 node6 vtile vss sg13g2_inv_1
xstage8 out node7 vtile vss sg13g2_inv_1

* switched wire loads
* Each load hangs on a transmission gate driven from both shifter outputs, so it counts on both edges at any VTILE.
* A load on an odd node slows the falling output edge more, and one on an even node the rising edge, so bits 7 and 8 are
* spread over both. The adjacent nodes of bits 7 and 8 add more than their sum, so their loads are smaller per unit.
* Gates of 0.9u and wider have two fingers around a drain shared on the chain node, which halves the junction that
* the open bits leave on the chain at code 0.

* fine bank
xpass_fine0_n node1 select0 fine0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ R well below inv_1 at this load
xpass_fine0_p node1 select0_n fine0 vtile sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ R well below inv_1 at this load
xcap_fine0 fine0 vss cap_cmim w=1.54u l=1.54u $ 4 fF, fine LSB
xpass_fine1_n node1 select1 fine1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ R well below inv_1 at this load
xpass_fine1_p node1 select1_n fine1 vtile sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ R well below inv_1 at this load
xcap_fine1 fine1 vss cap_cmim w=2.18u l=2.18u $ 7 fF
xpass_fine2_n node1 select2 fine2 vss sg13_lv_nmos w=0.9u l=0.13u ng=2 ad=0.153p as=0.306p pd=1.58u ps=3.16u $ R well below inv_1 at this load
xpass_fine2_p node1 select2_n fine2 vtile sg13_lv_pmos w=0.9u l=0.13u ng=2 ad=0.153p as=0.306p pd=1.58u ps=3.16u $ R well below inv_1 at this load
xcap_fine2 fine2 vss cap_cmim w=3.09u l=3.09u $ 14 fF
xpass_fine3_n node1 select3 fine3 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u $ R well below inv_1 at this load
xpass_fine3_p node1 select3_n fine3 vtile sg13_lv_pmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u $ R well below inv_1 at this load
xcap_fine3 fine3 vss cap_cmim w=4.37u l=4.37u $ 29 fF, the bank spans two units

* coarse bank, 82 ps a unit per edge at tt
xpass_coarse1_n node1 select4 coarse1 vss sg13_lv_nmos w=1.0u l=0.13u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u $ R well below inv_1 at this load
xpass_coarse1_p node1 select4_n coarse1 vtile sg13_lv_pmos w=1.0u l=0.13u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u $ R well below inv_1 at this load
xcap_coarse1 coarse1 vss cap_cmim w=5.14u l=5.14u $ 40 fF, one unit
xpass_coarse2_n node1 select5 coarse2 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u $ R well below inv_1 at this load
xpass_coarse2_p node1 select5_n coarse2 vtile sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u $ R well below inv_1 at this load
xcap_coarse2 coarse2 vss cap_cmim w=7.27u l=7.27u $ 79 fF, two units
xpass_coarse4_n node2 select6 coarse4 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.425p as=0.85p pd=3.18u ps=6.36u $ R well below inv_1 at this load
xpass_coarse4_p node2 select6_n coarse4 vtile sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.425p as=0.85p pd=3.18u ps=6.36u $ R well below inv_1 at this load
xcap_coarse4 coarse4 vss cap_cmim w=10.3u l=10.3u $ 159 fF, four units
xpass_coarse8a_n node3 select7 coarse8a vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xpass_coarse8a_p node3 select7_n coarse8a vtile sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xcap_coarse8a coarse8a vss cap_cmim w=8.39u l=8.39u $ 106 fF, four units
xpass_coarse8b_n node4 select7 coarse8b vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xpass_coarse8b_p node4 select7_n coarse8b vtile sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xcap_coarse8b coarse8b vss cap_cmim w=8.39u l=8.39u $ 106 fF, four units
xpass_coarse16a_n node5 select8 coarse16a vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xpass_coarse16a_p node5 select8_n coarse16a vtile sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xcap_coarse16a coarse16a vss cap_cmim w=9.49u l=9.49u $ 135 fF, 16/3 units
xpass_coarse16b_n node6 select8 coarse16b vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xpass_coarse16b_p node6 select8_n coarse16b vtile sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xcap_coarse16b coarse16b vss cap_cmim w=9.49u l=9.49u $ 135 fF, 16/3 units
xpass_coarse16c_n node7 select8 coarse16c vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xpass_coarse16c_p node7 select8_n coarse16c vtile sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ R well below inv_1 at this load
xcap_coarse16c coarse16c vss cap_cmim w=9.49u l=9.49u $ 135 fF, 16/3 units
.ends
