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
* up is driven straight from y to keep the pulse short and clean. upb takes one stage more and
* crosses about 50 ps after up at tt. The weak cross-coupled pair keeps the two complementary.
xpu4 up y_up vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ 10 fF switch gate
xnu4 up y_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ 10 fF switch gate
xpu5 upb_early y_up vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ small, keeps y light
xnu5 upb_early y_up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ small, keeps y light
xpu6 upb upb_early vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ same driver as up
xnu6 upb upb_early vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ same driver as up
xpu7 upb up vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136e-12 as=0.136e-12 pd=1.48u ps=1.48u $ weak, a fifth of the drivers
xnu7 upb up vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068e-12 as=0.068e-12 pd=1.08u ps=1.08u $ weak, a fifth of the drivers
xpu8 up upb vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136e-12 as=0.136e-12 pd=1.48u ps=1.48u $ weak, a fifth of the drivers
xnu8 up upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068e-12 as=0.068e-12 pd=1.08u ps=1.08u $ weak, a fifth of the drivers

* DN outputs, sized as UP
xpd4 dn y_dn vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xnd4 dn y_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpd5 dnb_early y_dn vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnd5 dnb_early y_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpd6 dnb dnb_early vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xnd6 dnb dnb_early vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpd7 dnb dn vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136e-12 as=0.136e-12 pd=1.48u ps=1.48u
xnd7 dnb dn vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068e-12 as=0.068e-12 pd=1.08u ps=1.08u
xpd8 dn dnb vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136e-12 as=0.136e-12 pd=1.48u ps=1.48u
xnd8 dn dnb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068e-12 as=0.068e-12 pd=1.08u ps=1.08u

* reset gate
* reset_b falls when both flops have fired, or while disabled is high. The series pull-down is built
* twice with the inputs swapped, so both flops see the same load and either order of arrival gives
* the same delay.
* The loop through up_sense, reset_b and y is sized for about 160 ps of overlap at tt. A faster
* loop (120 ps) leaves the outputs still settling when reset arrives, and the gain for small phase
* errors then rises to 1.45 against 1.1 here.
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
