* DLL lock detector, flags a line more than two taps slow or fast
.subckt lock_detect p0c p12c p16c up dn slow fast vddl vss

* input buffers, one equal load on each phase
* p12c carries only the matching load here. Its edge is 250 ps from P0 in lock and cannot resolve
* two taps of error, so the flags are taken from p16c.
xpi1 clock_early p0c vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ same gate as the p16c buffer
xni1 clock_early p0c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpi2 data_early p16c vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xni2 data_early p16c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpi3 tap12_dummy p12c vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xni3 tap12_dummy p12c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpi5 data_slow data_early vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xni5 data_slow data_early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u

* threshold delays
* The sampling clock is held back one unit and the fast sampler data two, so both samplers switch
* on the same clock edge and the flags sit one unit either side of lock.
xpt2 sample_clock clock_early vddl vddl sg13_lv_pmos w=2u l=0.15u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ six clock gates, 15 fF
xnt2 sample_clock clock_early vss vss sg13_lv_nmos w=1u l=0.15u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpt3 data_d1 data_slow vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u $ one unit is two stages, about 60 ps
xnt3 data_d1 data_slow vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpt4 data_d2 data_d1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnt4 data_d2 data_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xpt5 data_d3 data_d2 vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u
xnt5 data_d3 data_d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpt6 data_fast data_d3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnt6 data_fast data_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u

* slow sampler, TSPC
xps1 slow_hold data_slow vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xps2 slow_first sample_clock slow_hold vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xns1 slow_first data_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xps3 slow_second sample_clock vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xns2 slow_second slow_first slow_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xns3 slow_stack sample_clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xps4 slow_late slow_second vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ high when p16c was still low
xns4 slow_late sample_clock slow_late_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xns5 slow_late_stack slow_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* fast sampler, TSPC
xpf1 fast_hold data_fast vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpf2 fast_first sample_clock fast_hold vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnf1 fast_first data_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xpf3 fast_second sample_clock vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnf2 fast_second fast_first fast_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnf3 fast_stack sample_clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpf4 fast_late fast_second vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ low when delayed p16c was already high
xnf4 fast_late sample_clock fast_late_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnf5 fast_late_stack fast_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* flags
* A line at the fast clamp also reads as slow, because p16c has fallen again by the slow sample.
* slow is therefore gated by the fast sample.
xpo1 slow_n slow_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo2 slow_n fast_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno1 slow_n slow_late slow_n_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno2 slow_n_stack fast_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo3 slow slow_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ drives a synchroniser flop and its wire
xno3 slow slow_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xpo4 fast fast_late vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xno4 fast fast_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
.ends lock_detect
