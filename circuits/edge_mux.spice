* dynamic 16:1 phase mux
.subckt edge_mux sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c tp ck vddl vss

* The legs are split over four precharged nodes of four legs each, because one node carrying
* all sixteen legs took 140 ps to fall through a leg whose phase device is held to 1u by the
* converter load.

* group 1
xmpc1 dyn1 tp vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Keeper restores the charge shared into a leg when its sel rises, and one leg overrides it.
* It is held on by the node's own inverter, not by ck. Gated by ck it let go as ck rose, and
* ck's edge lifted the floating nodes of the other groups to 1.48 V at ff_cold. The inverter is
* skewed high so the keeper lets go early in an evaluation.
xmkp1 dyn1 dyn1_b vddl vddl sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmkn1 dyn1_b dyn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkq1 dyn1_b dyn1 vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* sel sits next to the node so the phases, which toggle under a closed sel, never share charge with it.
* Phase device 1u is about 1.7 fF of gate, 2 fF with its wire. The select devices are folded on a
* shared drain to take junction off the node, which pays for the keeper inverter and ck_b's capacitor.
xms1 dyn1 sel1 leg1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp1 leg1 p1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms2 dyn1 sel2 leg2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp2 leg2 p2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms3 dyn1 sel3 leg3 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp3 leg3 p3c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms4 dyn1 sel4 leg4 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp4 leg4 p4c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* group 2
xmpc2 dyn2 tp vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmkp2 dyn2 dyn2_b vddl vddl sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmkn2 dyn2_b dyn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkq2 dyn2_b dyn2 vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xms5 dyn2 sel5 leg5 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp5 leg5 p5c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms6 dyn2 sel6 leg6 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp6 leg6 p6c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms7 dyn2 sel7 leg7 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp7 leg7 p7c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms8 dyn2 sel8 leg8 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp8 leg8 p8c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* group 3
xmpc3 dyn3 tp vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmkp3 dyn3 dyn3_b vddl vddl sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmkn3 dyn3_b dyn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkq3 dyn3_b dyn3 vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xms9 dyn3 sel9 leg9 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp9 leg9 p9c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms10 dyn3 sel10 leg10 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp10 leg10 p10c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms11 dyn3 sel11 leg11 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp11 leg11 p11c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms12 dyn3 sel12 leg12 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp12 leg12 p12c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* group 4
xmpc4 dyn4 tp vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmkp4 dyn4 dyn4_b vddl vddl sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmkn4 dyn4_b dyn4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkq4 dyn4_b dyn4 vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xms13 dyn4 sel13 leg13 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp13 leg13 p13c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms14 dyn4 sel14 leg14 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp14 leg14 p14c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms15 dyn4 sel15 leg15 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp15 leg15 p15c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms16 dyn4 sel16 leg16 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmp16 leg16 p16c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ck output
* One pull-up per group and a reset that is on only while tp is low, so nothing fights the
* rising edge. A static nand made the delay depend on the group's place in its series stack
* by up to 9 ps. The reset overpowers a pull-up whose group is still held low by its leg, so
* ck ends with tp. With a 1u reset ck stayed high until sel cleared, 220 ps after tp at
* ss_hot, and held pulse_gen's armed latch clear past the next arrival at code 0.
xmi1 tp_b tp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2 tp_b tp vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr ck tp_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xmo1 ck dyn1 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmo2 ck dyn2 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmo3 ck dyn3 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmo4 ck dyn4 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* ck_b
* ck's rise pushes charge into every unselected group node through its pull-up's gate overlap.
* ck_b falls with ck's rise, from the same group inverters, and takes the charge back through a
* 2.5 fF capacitor on each node. It is precharged while tp is low and discharged through a tp
* foot, so it is high again before the next evaluation. A 0.6u precharge device coupled tp's
* rise onto the floating ck_b and lifted it to 1.35 V at ff_cold.
xmcp ck_b tp vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmcf ck_foot tp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcd1 ck_b dyn1_b ck_foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcd2 ck_b dyn2_b ck_foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcd3 ck_b dyn3_b ck_foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcd4 ck_b dyn4_b ck_foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcc1 dyn1 ck_b cap_cmim w=1.3u l=1.3u
xcc2 dyn2 ck_b cap_cmim w=1.3u l=1.3u
xcc3 dyn3 ck_b cap_cmim w=1.3u l=1.3u
xcc4 dyn4 ck_b cap_cmim w=1.3u l=1.3u

.ends
