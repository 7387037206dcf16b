* replica arrival pulse
.subckt pulse_gen in q ck tp vddl vss
* ck is not used. tp falls when q toggles, which is already after ck has fired and after
* clock_ff's pulse has passed.

* input complements
xm1 in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm2 in_b in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm4 q_b q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* arrival = in xnor q
xm5 arrive in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm6 n1 q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm7 arrive in_b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm8 n2 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9 n3 in vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm10 n3 q_b vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm11 arrive in_b n3 vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm12 arrive q n3 vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* timeout
* The slow node falls through a starved long nmos and rises through a wide pmos, so the timer
* restarts at once when arrive drops. About 2.5 ns at tt, 1.5 ns at ff_cold, so never under
* the 750 ps a late ck can need.
xm13 slow arrive vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 ad=0.05p as=0.05p pd=1u ps=1u
xm14 slow arrive vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc1 slow vss cap_cmim w=5u l=5u
xm15 slow_b slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xm16 slow_b slow vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm17 live slow_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm18 live slow_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tp = arrive and live
xm19 tp_b arrive n4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u
xm20 n4 live vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u
xm21 tp_b arrive vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm22 tp_b live vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tp driver, about 170 fF of sampler clocks, mux precharge and wire
xm23 tp tp_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
xm24 tp tp_b vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=6.8p pd=21.4u ps=42.7u

.ends
