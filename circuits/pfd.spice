* Phase-frequency detector with retimed enable, TSPC flops on sg13_lv
.subckt pfd ref fb en up upb dn dnb vddl vss

* ref flop (UP)
xpu1 hold_up reset vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28u ps=2.28u $ series with ref, x has the low half of ref to charge
xpu2 x_up ref hold_up vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28u ps=2.28u $ series with reset, x has the low half of ref to charge
xnu1 x_up reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u $ clears x within the reset pulse
xpu2b y_up x_up vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ holds y high between events
xpu3 y_up reset_b vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ restores y as soon as reset_b falls
xnu2 y_up ref stack_up vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85e-12 as=0.85e-12 pd=5.68u ps=5.68u $ on top, so ref sees a discharged stack
xnu3 stack_up x_up stack_up_low vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85e-12 as=0.85e-12 pd=5.68u ps=5.68u $ same as the ref device
xnu3b stack_up_low reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ cuts the stack while y is restored

* fb flop (DN), sized as the ref flop
xpd1 hold_dn reset vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28u ps=2.28u
xpd2 x_dn fb hold_dn vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28u ps=2.28u
xnd1 x_dn reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u
xpd2b y_dn x_dn vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u
xpd3 y_dn reset_b vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xnd2 y_dn fb stack_dn vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85e-12 as=0.85e-12 pd=5.68u ps=5.68u
xnd3 stack_dn x_dn stack_dn_low vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85e-12 as=0.85e-12 pd=5.68u ps=5.68u
xnd3b stack_dn_low reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u

* UP outputs
* Each pump's two switches must conduct together while they hand over, so that the cascode drain they
* share never floats. The on and off drives come from one node through two paths of equal delay (two
* inverters, or a pass gate and an inverter) and cross together. Each final driver is skewed so the
* pair crosses where both switches are still on: low for the PMOS UP switches, high for the NMOS DN
* switches. Unskewed pairs crossed at mid-rail, where both DN switches are off, and the DN drain
* dipped by 0.15 V on each handover (21 ps of balance in pfd_balance.sp at tt).
xpou1 u_mid y_up vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 $ same load on y as the DN side
xnou1 u_mid y_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same load on y as the DN side
xpou2 u_next u_mid vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 $ light, as slow as the pass gate
xnou2 u_next u_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light, as slow as the pass gate
xpou3 up u_next vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 $ slow rise, fast fall
xnou3 up u_next vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ slow rise, fast fall
xpou4 u_pass vss u_mid vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one inverter delay
xnou4 u_pass vddl u_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one inverter delay
xpou5 upb u_pass vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 $ as xpou3
xnou5 upb u_pass vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as xnou3
xpou6 upb up vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 $ weak, keeps up and upb complementary
xnou6 upb up vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak, keeps up and upb complementary
xpou7 up upb vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 $ weak, keeps up and upb complementary
xnou7 up upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak, keeps up and upb complementary

* DN outputs, sized as UP with the skew reversed
xpod1 d_mid y_dn vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
xnod1 d_mid y_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpod2 d_next d_mid vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xnod2 d_next d_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpod3 dn d_next vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 $ fast rise, slow fall
xnod3 dn d_next vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ fast rise, slow fall
xpod4 d_pass vss d_mid vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xnod4 d_pass vddl d_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpod5 dnb d_pass vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 $ as xpod3
xnod5 dnb d_pass vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xnod3
xpod6 dnb dn vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
xnod6 dnb dn vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xpod7 dn dnb vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
xnod7 dn dnb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1

* reset gate
* reset_b falls when both flops have fired, or while disabled is high. The series pull-down is built
* twice with the inputs swapped, so both flops see the same load and either order of arrival gives
* the same delay.
* The loop through up_sense, reset_b and y sets the overlap. A faster loop (120 ps at tt) left the
* outputs still settling when reset arrived, and the gain for small phase errors rose to 1.45.
xpr1 up_sense y_up vddl vddl sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544e-12 as=0.544e-12 pd=3.88u ps=3.88u $ keeps the reset gate off y
xnr1 up_sense y_up vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28u ps=2.28u $ keeps the reset gate off y
xpr2 dn_sense y_dn vddl vddl sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544e-12 as=0.544e-12 pd=3.88u ps=3.88u $ same as up_sense
xnr2 dn_sense y_dn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28u ps=2.28u
xpr3 reset_pull up_sense vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ rising reset_b only sets recovery
xpr4 reset_pull dn_sense vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ rising reset_b only sets recovery
xpr5 reset_b disabled reset_pull vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u $ in series with the pair
xnr3 reset_b up_sense series_a vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ falling reset_b sets the overlap
xnr4 series_a dn_sense vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ falling reset_b sets the overlap
xnr5 reset_b dn_sense series_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ falling reset_b sets the overlap
xnr6 series_b up_sense vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ falling reset_b sets the overlap
xnr7 reset_b disabled vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ holds reset_b low while disabled, not timed
xpr6 reset reset_b vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u $ drives the four x gates, 5 fF
xnr8 reset reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ drives the four x gates, 5 fF

* clock buffers, fb side is a dummy
xpc1 ref_inverted ref vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ small, 2 fF on ref
xnc1 ref_inverted ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ small, 2 fF on ref
xpc2 clock ref_inverted vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ drives four TSPC clock gates
xnc2 clock ref_inverted vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255e-12 as=0.255e-12 pd=2.18u ps=2.18u $ drives four TSPC clock gates
xpc3 fb_inverted fb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ matches the ref load
xnc3 fb_inverted fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ matches the ref load
xpc4 fb_dummy fb_inverted vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u $ matches the ref load
xnc4 fb_dummy fb_inverted vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255e-12 as=0.255e-12 pd=2.18u ps=2.18u $ matches the ref load

* enable retime, TSPC on the rising edge of ref
xpe1 enable_hold en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output
xpe2 enable_first clock enable_hold vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output
xne1 enable_first en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ about 35 ps clock to output
xpe3 enable_second clock vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ precharge has the low half of ref
xne2 enable_second enable_first enable_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output
xne3 enable_stack clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output
xpe4 enable_third enable_second vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output
xne4 enable_third clock enable_third_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output
xne5 enable_third_stack enable_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ about 35 ps clock to output

* enable delay
* The PFD must stay closed until 0.2 ns after ref rises, so that it cannot catch the previous
* fb edge of a 1.2 ns line. With the flop and the reset gate this chain opens it about 0.35 ns
* after ref at tt.
xpl1 enable_d1 enable_third vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ small, the chain only adds delay
xnl1 enable_d1 enable_third vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ small, the chain only adds delay
xpl2 enable_d2 enable_d1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ small, the chain only adds delay
xnl2 enable_d2 enable_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ small, the chain only adds delay
xpl3 enable_d3 enable_d2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ fanout of two
xnl3 enable_d3 enable_d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ fanout of two
xpl4 disabled enable_d3 vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u $ sharp edge into the reset gate
xnl4 disabled enable_d3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ sharp edge into the reset gate
.ends pfd
