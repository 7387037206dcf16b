* replica arrival pulse
.subckt pulse_gen in q ck tp vddl vss
* tp rises when the shifted replica output reaches Q's level and falls as soon as ck fires. Ending
* tp on Q's own toggle left it high for about 570 ps after Q at ss_hot, and at code 0 the next
* arrival came back before the mux and samplers had been cleared, so the loop stopped.

* input complements
xin_n in_b in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ drives one 8u tp_b leg
xin_p in_b in vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u $ drives one 8u tp_b leg

* slow copies of in and Q
* Only the in legs and the differ devices see in itself, and only q_b's inverter sees Q. Moving the rest
* onto copies took 10 fF off in and 6 fF off Q, which the shifter and clock_ff drive on the critical
* path. Q's copies settle long before an arrival.
xslow1_n in_slow_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xslow1_p in_slow_b in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xslow2_n in_slow in_slow_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xslow2_p in_slow in_slow_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xq_n q_b q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the q_b leg
xq_p q_b q vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives the q_b leg
xqbuf_n q_buf q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the q_buf leg
xqbuf_p q_buf q_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ drives the q_buf leg

* arrive = in xnor q, for the timer and the re-arm
* At code 0 and ss_hot the next arrival follows Q by about 430 ps, and armed must be set again before it.
* That needs ck low as well, because ck holds armed clear, so edge_mux ends ck with tp.
xarrive1 arrive in_slow n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ re-arms within 250 ps of Q at ss_hot
xarrive2 n1 q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ re-arms within 250 ps of Q at ss_hot
xarrive3 arrive in_slow_b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ re-arms within 250 ps of Q at ss_hot
xarrive4 n2 q_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ re-arms within 250 ps of Q at ss_hot
xarrive5 n3 in_slow vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ times the arrival for the timer only
xarrive6 n3 q_b vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ times the arrival for the timer only
xarrive7 arrive in_slow_b n3 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ times the arrival for the timer only
xarrive8 arrive q_buf n3 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ times the arrival for the timer only

* timeout
* The slow node falls through a starved long nmos while arrive is high and recharges through a wide
* pmos, so the timer restarts within about 100 ps of Q moving. About 2.5 ns at tt.
xm13 slow arrive vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 ad=0.05p as=0.05p pd=1u ps=1u $ sets the timeout with c1
xm14 slow arrive vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ recharges c1 in about 100 ps
xc1 slow vss cap_cmim w=5u l=5u
xm15 slow_b slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u $ threshold sense only
xm16 slow_b slow vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ threshold sense only

* armed latch
* Cleared by ck or by the timeout and set again while arrive is low, so each launched edge gives
* one tp at most. The timeout pull-down goes through arrive so that it never fights the set.
xset armed arrive vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ re-arms within 250 ps of Q at ss_hot
xfire armed ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.28u ps=3.28u $ ends tp within 100 ps of ck
xexpire1 armed slow_b n5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ overrides the keeper
xexpire2 n5 arrive vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ overrides the keeper
xarmed_n armed_b armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u $ keeper sense
xarmed_p armed_b armed vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper sense
xkeep_n armed armed_b vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 ad=0.07p as=0.07p pd=1.08u ps=1.08u $ weak keeper
xkeep_p armed armed_b vddl vddl sg13_lv_pmos w=0.2u l=0.5u ng=1 ad=0.07p as=0.07p pd=1.08u ps=1.08u $ weak keeper

* tp_b = not (in xnor q and armed)
* Only in or in_b switches on an arrival, so armed sits at the foot and the legs are wide.
xleg1 tp_b in leg1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ about 50 fF of tp driver gate and end pmos
xleg2 leg1 q_buf foot vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ about 50 fF of tp driver gate and end pmos
xleg3 tp_b in_b leg2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ about 50 fF of tp driver gate and end pmos
xleg4 leg2 q_b foot vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ about 50 fF of tp driver gate and end pmos
xfoot foot armed vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u $ shared by both legs
xend tp_b armed vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=11.4u ps=22.7u $ the fast end of tp
xdiffer1 n4 in vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.28u ps=3.28u $ ends tp when q moves without ck
xdiffer2 n4 q_buf vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.28u ps=3.28u $ ends tp when q moves without ck
xdiffer3 tp_b in_b n4 vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.28u ps=3.28u $ ends tp when q moves without ck
xdiffer4 tp_b q_b n4 vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.28u ps=3.28u $ ends tp when q moves without ck

* tp driver, about 200 fF of sampler clocks, mux precharge and wire
xm23 tp tp_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
xm24 tp tp_b vddl vddl sg13_lv_pmos w=28u l=0.13u ng=6 ad=4.67p as=7.0p pd=29.6u ps=44.4u

.ends
