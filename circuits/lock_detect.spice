* DLL lock detector, slow and fast flags sampled on p0c
.subckt lock_detect p0c p12c p16c up dn slow fast vddl vss

* input buffers
* Both thresholds come from p16c. P12 sampled on P0 changes state only at line delays of 2/3 and 4/3
* of the period, so it cannot flag a line two taps off, and p12c carries only a dummy load here.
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

* side sampler
* A line at either clamp has P16 about 0.45 ns from P0 and sets both p16c samples, which then do not
* tell the side. The PFD does: dn sampled on the rising edge of up is low for a slow line (UP leads)
* and high for a fast one, with about 400 ps to spare at a clamp. It is used only when both samples
* are set, so its own flip point near lock never moves a threshold.
xpd0 up_first up vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ same small load on up and dn
xnd0 up_first up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u    $ same small load on up and dn
xpd6 up_second up_first vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnd6 up_second up_first vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpd7 up_third up_second vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnd7 up_third up_second vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpd8 side_clock up_third vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u    $ drives the four sampler clock gates
xnd8 side_clock up_third vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ drives the four sampler clock gates
xpd9 dn_first dn vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ same small load on up and dn
xnd9 dn_first dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u    $ same small load on up and dn
xpd10 side_data dn_first vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnd10 side_data dn_first vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
xpd1 side_hold side_data vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u    $ TSPC on the rising edge of up
xpd2 side_first side_clock side_hold vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnd1 side_first side_data vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xpd3 side_second side_clock vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xnd2 side_second side_first side_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnd3 side_stack side_clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xpd4 side_late side_second vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u    $ high when dn was still low, the slow side
xnd4 side_late side_clock side_late_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
xnd5 side_late_stack side_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* side keeper
* up pulses are about 100 ps wide, so side_late is left floating for most of the cycle and leaks
* at 125 C. A weak keeper holds it.
xpk side_late side_late_n vddl vddl sg13_lv_pmos w=0.22u l=1u ng=1 ad=0.0748e-12 as=0.0748e-12 pd=1.12u ps=1.12u    $ weak, the sampler overrides it
xnk side_late side_late_n vss vss sg13_lv_nmos w=0.22u l=1u ng=1 ad=0.0748e-12 as=0.0748e-12 pd=1.12u ps=1.12u    $ weak, the sampler overrides it

* flags
* slow = slow_late and (fast_late or side_late), fast = not fast_late and not (slow_late and side_late)
xpo1 fast_late_n fast_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ light load on the dynamic sampler node
xno1 fast_late_n fast_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u    $ light load on the dynamic sampler node
xpo4 side_late_n side_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ drives the keeper and two gates
xno4 side_late_n side_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u    $ drives the keeper and two gates
xpo2 either fast_late_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo3 either side_late_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno2 either fast_late_n either_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno3 either_stack side_late_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo5 slow_n slow_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ light load on the dynamic sampler node
xpo6 slow_n either vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno5 slow_n slow_late slow_stack_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ light load on the dynamic sampler node
xno6 slow_stack_n either vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo7 both_slow_n slow_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ light load on the dynamic sampler node
xpo8 both_slow_n side_late vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno7 both_slow_n slow_late both_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u    $ light load on the dynamic sampler node
xno8 both_stack side_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo11 fast_n both_slow_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo12 fast_n fast_late_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno11 fast_n both_slow_n fast_stack_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xno12 fast_stack_n fast_late_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
xpo9 slow slow_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u    $ synchroniser flop and its wire, 5 fF
xno9 slow slow_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u    $ synchroniser flop and its wire, 5 fF
xpo10 fast fast_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u    $ synchroniser flop and its wire, 5 fF
xno10 fast fast_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u    $ synchroniser flop and its wire, 5 fF
.ends lock_detect
