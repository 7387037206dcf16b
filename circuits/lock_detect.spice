* DLL lock detector, slow and fast flags sampled on p0c
.subckt lock_detect p0c p12c p16c up dn slow fast vddl vss

* input buffers
* Each phase sees the same inverter. p12c carries only this load, because its edge sits 250 ps
* before P0 in lock and cannot resolve two taps. Both flags come from p16c, and up and dn are
* not used.
xpi1 clock_early p0c vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ 2 fF, same on every phase
xni1 clock_early p0c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ 2 fF, same on every phase
xpi2 data_early p16c vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ 2 fF, same on every phase
xni2 data_early p16c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ 2 fF, same on every phase
xpi3 tap12_dummy p12c vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ 2 fF, same on every phase
xni3 tap12_dummy p12c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u $ 2 fF, same on every phase
xpi5 data_slow data_early vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ drives a sampler and the delay chain
xni5 data_slow data_early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ drives a sampler and the delay chain

* threshold delays
* A TSPC sampler still captures a rising input that arrives about 60 ps after its clock, so the
* slow sampler, with clock and data through matched buffers, trips about 60 ps late. The fast
* sampler gets its data through four more stages (about 120 ps), which puts its threshold about
* 60 ps early. Both samplers share one clock edge.
xpt2 sample_clock clock_early vddl vddl sg13_lv_pmos w=2u l=0.15u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ six clock gates, l=0.15u centres the pair on lock
xnt2 sample_clock clock_early vss vss sg13_lv_nmos w=1u l=0.15u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ six clock gates, l=0.15u centres the pair on lock
xpt3 data_d1 data_slow vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u $ four stages set the 120 ps spacing
xnt3 data_d1 data_slow vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ four stages set the 120 ps spacing
xpt4 data_d2 data_d1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ four stages set the 120 ps spacing
xnt4 data_d2 data_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ four stages set the 120 ps spacing
xpt5 data_d3 data_d2 vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u $ four stages set the 120 ps spacing
xnt5 data_d3 data_d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ four stages set the 120 ps spacing
xpt6 data_fast data_d3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ same load as data_slow
xnt6 data_fast data_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ same load as data_slow

* slow sampler
xps1 slow_hold data_slow vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ TSPC, about 35 ps clock to output
xps2 slow_first sample_clock slow_hold vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ TSPC, about 35 ps clock to output
xns1 slow_first data_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ TSPC, about 35 ps clock to output
xps3 slow_second sample_clock vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ precharge has the low half of p0c
xns2 slow_second slow_first slow_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ TSPC, about 35 ps clock to output
xns3 slow_stack sample_clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ TSPC, about 35 ps clock to output
xps4 slow_late slow_second vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ high when p16c was still low
xns4 slow_late sample_clock slow_late_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ TSPC, about 35 ps clock to output
xns5 slow_late_stack slow_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ TSPC, about 35 ps clock to output

* fast sampler, sized as the slow one
xpf1 fast_hold data_fast vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpf2 fast_first sample_clock fast_hold vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnf1 fast_first data_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xpf3 fast_second sample_clock vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnf2 fast_second fast_first fast_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnf3 fast_stack sample_clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpf4 fast_late fast_second vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ low when the delayed p16c was already high
xnf4 fast_late sample_clock fast_late_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnf5 fast_late_stack fast_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* flags
* Near the fast clamp p16c has fallen again by the sampling edge, so the slow sampler reads that
* line as slow too. slow is gated by the fast sample to avoid it.
xpo1 slow_n slow_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ light load on the dynamic sampler node
xpo2 slow_n fast_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ light load on the dynamic sampler node
xno1 slow_n slow_late slow_n_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ light load on the dynamic sampler node
xno2 slow_n_stack fast_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u $ light load on the dynamic sampler node
xpo3 slow slow_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ synchroniser flop and its wire, 5 fF
xno3 slow slow_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ synchroniser flop and its wire, 5 fF
xpo4 fast fast_late vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ synchroniser flop and its wire, 5 fF
xno4 fast fast_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ synchroniser flop and its wire, 5 fF
.ends lock_detect
