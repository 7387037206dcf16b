* toggle flip-flop with relaunch one-shot
.subckt clock_ff ck relaunch run q vddl vss

* relaunch one-shot
* Four inverters at l=0.15u set about 120 ps between relaunch and its delayed copy. Only the
* rising edge makes a pulse, so the 8 ns relaunch gives one toggle.
xm1 rel_b relaunch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm2 rel_b relaunch vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 dly1 relaunch vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xm4 dly1 relaunch vddl vddl sg13_lv_pmos w=0.6u l=0.15u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xm5 dly2 dly1 vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xm6 dly2 dly1 vddl vddl sg13_lv_pmos w=0.6u l=0.15u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xm7 dly3 dly2 vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xm8 dly3 dly2 vddl vddl sg13_lv_pmos w=0.6u l=0.15u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xm9 rel_dly dly3 vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xm10 rel_dly dly3 vddl vddl sg13_lv_pmos w=0.6u l=0.15u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xm11 shot rel_b n1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm12 n1 rel_dly vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm13 shot rel_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm14 shot rel_dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clock = run and (ck or shot)
* run gates the clock rather than fighting the clear, so the clear is never contested.
xm15 clk_b ck n2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
xm16 clk_b shot n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm17 n2 run vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=1.53p as=2.55p pd=9.84u ps=14.8u
xm18 n3 ck vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm19 clk_b shot n3 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm20 clk_b run vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm21 clk clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm22 clk clk_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output stage, drives about 25 fF on q
* The rising q is two gates after ck and ends the longer half period at ss_hot, so its pmos pair and the
* pull-down of clk_b are wider than the falling side needs.
* A clocked inverter from the held copy of q toggles q on every clock. ck and shot reach the
* pull-down directly, so a falling q is one gate after ck. With run low this pull-down only
* agrees with the clear.
xm23 n4 held vddl vddl sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.53p as=2.55p pd=9.84u ps=14.8u
xm24 q clk_b n4 vddl sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.53p as=2.55p pd=9.84u ps=14.8u
xm25 q ck n5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm26 q shot n5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm27 n5 held vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u

* hold latch
* Transparent while the clock is low. Its nmos side closes one gate after ck and its pmos side
* two gates after ck, each a gate before q_b can move, so held keeps the old q through the pulse.
xm28 q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm29 q_b q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm30 n6 q_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm31 held clk n6 vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm32 held clk_b n7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm33 n7 q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clear and keeper
* q floats between clocks, for up to a whole half period, so a weak keeper holds it.
xm34 run_b run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xm35 run_b run vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm36 q run_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm37 q q_b vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 ad=0.07p as=0.07p pd=1.08u ps=1.08u
xm38 q q_b vddl vddl sg13_lv_pmos w=0.2u l=0.5u ng=1 ad=0.07p as=0.07p pd=1.08u ps=1.08u

.ends
