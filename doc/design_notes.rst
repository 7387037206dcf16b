Design notes
============

Each entry is a failure met while building wisetile-clockgen, with its cause and the fix. Figures
name the deck or bench run that made them.

Behavioural loop
----------------

The DLL and the period synthesis were first closed on behavioural blocks at tt
(``benches/behavioural``, swapped in by ``benches/spice.py``; run with the loop bench's schedule and
code 200). The DLL settled from the preset to a static phase error of 1.5 ps within about 25
reference cycles and followed the 50 ps reference step back within 15 cycles.

Controller periods off the tap grid
   The first behavioural controller gave periods of 1.19 to 1.22 ns, which are no whole number of
   taps. Two causes. The replica model was a slew-limited follower, so an edge that came before the
   ramp had finished started from part-way and arrived early. Fixed by snapping the ramp to the
   input's level once the output has switched. The second cause was the edge detector: its decode
   gate opened on tp while the samplers still held the previous sample, so the previous sel pulsed
   for one flop delay and ck fired at once on a phase that was already high. This is the hazard of
   design-review finding DR-1. Fixed by opening the decode only after the samples have settled; the
   transistor edge detector clears its samplers while tp is low for the same reason.

Operating point of the behavioural filter
   ngspice reported a singular matrix at vctl because the filter capacitor had no DC path while the
   preset switch was open. A 1 GOhm leak gives the operating point without changing the loop.

CML line
--------

Figures from ``benches/cells/cml_cell.sp`` and ``cml_line.sp`` at the corners named.

PMOS-only load does not follow 1/I
   With PMOS loads alone, delay times current moved from 0.93 to 1.19 of nominal at tt, because at
   low current the PMOS sits near saturation at 300 mV and acts as a current source. A 4 kOhm rppd
   beside each PMOS brought the spread to 8.4% at tt (11.1% at ss_hot, still over 10%).

Weak swing amplifier
   The first swing replica used a 10 uA five-transistor amplifier with a gain of about 17. The swing
   drifted from 307 to 329 mV with current and vpl hit the rail at ss_hot. A current-mirror OTA with
   a 1:2 output holds 300 to 306 mV at tt and 285 to 303 mV at ss_hot.

Self-heating node goes to NaN
   The VBIC thermal node went to NaN in the ff_cold operating point and again in the full line deck
   at tt (``line`` bench, "timestep too small" at 31 ns). Self-heating is off in every npn13G2
   (``selft=0``); at 250 uA it would warm a device by about 2 K.

Tail unit too small at ss_hot
   The first tail unit (hv NMOS 5u/1u) needed 1.84 V of gate for 270 uA at ss_hot, above VDDA, so
   the V-to-I could not push the line below about 1.1 ns there. Its drain also sat 0.4 V below the
   V-to-I's diode, which cost 7 to 10% of mirror accuracy. The unit is now 20u/1u (two fingers) in
   the cell, the swing replica, the V-to-I diode and the pump's copy: 1.18 V of gate carries 250 uA
   at ss_hot, and the mirror error is about 1%.

Line range at the corners
   With the 5u tail the line spanned 0.68 to 1.37 ns at tt, 0.79 to 1.53 ns at ss_hot and 0.61 to
   1.24 ns at ff_cold (``cml_line.sp``, 100 to 240 uA). The ff_cold end needs about 85 uA, so about
   3:1 in current rather than the 2.2:1 that the V-to-I's floor allows. The sign-off ``line`` bench
   gave 0.578 to 1.256 ns at tt with a preset of 0.897 ns when it started from an operating point;
   started from ``uic`` (below) it gives 0.558 to 1.243 ns at tt and 0.551 to 1.217 ns at ff_cold,
   with presets of 0.776 and 0.741 ns, because vpre is still settling with the bias when the
   preset is released.

cmos2cml overshoot
   With one inverter of skew between the two gate drives, Cgd kicked the idle output 170 mV above
   VDDA. A transmission-gate splitter that equalises the two drive paths, plus 4 fF of
   neutralisation, brought it to 25 mV.

Divider power
   The first cml_div8 drew 1.68 mW because every follower and latch tail took a whole 50 uA unit.
   Half-unit follower tails and one-unit latch tails with 8 kOhm loads brought it to 0.90 mW.

Converters
----------

Figures from ``benches/cells/cml2cmos.sp``.

First cut 320 ps
   A 4u/0.5u pair on a 50 uA tail drove a kit-size inverter; the amplifier node swung 0.9 V into
   12 fF and the inverter's trip point was low. A short, small pair, a single driver with a raised
   trip point and a four-unit tail give 106 ps at tt and 119 ps at ss_hot.

Starved tail
   The follower emitters sit near 0.88 V, so the tail has about 0.2 V and carries 75% of nominal.
   Wider pairs added capacitance and were slower, so the tail got a fourth unit instead.

Mismatch over budget
   A 40-seed run with the kit's mismatch libraries gave a rise-delay sigma of 3.4 to 4.1 ps against
   the plan's 1.1 ps. Splitting by device group: followers 1.0 ps, sinks 0.7, pair 1.8, mirror 1.8,
   driver 1.7. The followers alone use most of the budget with Nx=1, so the converter needs a
   different input stage; it stays open with the phase-interval mismatch row.

Slow falling edge
   The falling edge lags the rising one by 58 ps at tt and 132 ps at ss_hot, because it goes through
   the mirror path. Only rising edges are used by the PFD, samplers and mux, so it is kept for now.

Bias, V-to-I, pump and filter
-----------------------------

Figures from ``benches/cells/bias.sp``, ``vtoi.sp``, ``pump.sp`` and ``loop_filter.sp``.

hv PMOS input pair has no headroom
   The hv PMOS threshold of about 0.85 V would put the V-to-I pair's source at VDDA. The pair is an
   lv NMOS pair on VDDA with hv PMOS diode loads.

Floating load on the off side
   With its side of the pair off, a load rose to VDDA - Vth and put 1.63 V on an lv drain at
   ff_cold. About 3 uA of bleed per load holds it at 1.31 V.

Bias ringing
   A 2.4 pF hold capacitor on the switched node made the K = 4 device act as a plain mirror at high
   frequency, and the core rang for 100 ns. The hold capacitor is 0.25 pF and 1 pF sits on vbp.
   Start-up still takes about 50 ns at tt and longer at ss_hot, so the closed-loop benches start
   the bias from voltages that a bias-only run in the same bench reaches after 150 ns.

Pump switching at 100 ps
   Switching the sources of the wide weak-inversion current sources gave no UP charge and 37 fC of
   DN charge per 100 ps pulse. The pump now steers the current at the cascode drains between vctl
   and a dummy node held at vctl by a follower. UP/DN mismatch is within 0.9% at tt and 2.7% at
   ss_hot; the net charge of equal pulses near lock (about -0.7 fC) is worth about 6 ps of static
   phase error at tt.

Loop gain
   With Gm = 268 uA/V, Icp = 113 uA at I_tail = 154 uA and C_F = 1.68 pF, beta is 0.117 at tt. At
   ss_hot the V-to-I's output headroom limits Gm to 151 uA/V and beta to 0.055; at ff_cold beta is
   0.157. Both leave the 0.09 to 0.145 window.

PFD and lock detector
---------------------

Figures from ``benches/cells/pfd.sp``, ``lock_detect.sp`` and ``lock_detect_threshold.sp``.

PFD gain near zero
   A reset gate placed straight on the flops' internal node shortened the later pulse for small
   errors, and the gain near zero was 1.9. Buffered sense inverters and an AOI reset gate with
   swapped stacks give 1.1.

Overlap over budget
   The reset loop is three loaded stages, about 160 ps at tt and 229 ps at ss_hot, against 60 to
   120 ps. A faster loop reached 119 ps at tt but raised the gain near zero to 1.45, so the linear
   version is kept and the overlap stays open.

Enable opened late
   The first enable chain used l = 0.5 um stages and opened the PFD 0.83 ns after P0. Plain inverters
   open it after 0.35 ns at tt and 0.49 ns at ss_hot.

P12 cannot flag two taps
   P12 sampled on P0 changes only at line delays of 2/3 and 4/3 ns. Both flags are taken from p16c:
   slow when p16c is still low at P0's edge, fast when p16c delayed by about 120 ps is already high.

Replica, shifter, buffer and prescaler
--------------------------------------

Figures from ``benches/cells/replica.sp``, ``level_shift.sp``, ``clock_buf.sp`` and
``prescale4.sp``.

Mux bypass too slow
   Kit mux2_1 cells cost about 95 ps a level at tt, so a five-level binary bypass gave 0.55 ns at
   code 0, enough to break the 2.5 ns row at tt. The replica is now an eight-inverter kit chain with
   switched MIM loads (coarse on nodes 1 to 7, fine on node 1), 0.35 ns at code 0 at tt. At ss_hot
   code 0 is 0.46 ns against the plan's 0.25 ns.

Narrow pass gates hid the load
   With 0.4 to 0.8 um transmission gates the load capacitors lagged their node by about 200 ps and
   the steps came out at a third of target. Gates wider than the inv_1 devices fixed it.

Loads on adjacent nodes add more than their sum
   A slow edge into a loaded stage made the upper coarse bits 129 ps a unit against 85 ps. The
   capacitors are scaled per bit.

Rise and fall steps differ
   A load on an odd node slows the falling edge more and one on an even node the rising edge. The
   sum is monotonic in the code, but the rising edge alone drops by an estimated 60 ps from coarse
   15 to 16.

Runt pulses from a stop
   Lowering run, or stepping codes during calibration, would gate Q at an arbitrary instant and
   clock the tile with every trial code. clock_buf now has an enable sampled on Q's falling edge,
   so it changes only while Q is low.

Controller core
---------------

Figures from ``benches/cells/core*.sp``, ``pulse_gen_timeout.sp``, ``edge_detect_static.sp`` and
``clock_ff_timing.sp``, with the replica replaced by a kit inverter chain on VDDL.

Divider reference too slow for the samplers
   With a resistor-divider reference at VDDL/2 the reference device sat only about 0.1 V above
   threshold, so a low phase took 520 ps to resolve and flipped to high when the phase rose; the
   half periods were then no whole number of taps. Each phase is now compared with its own
   complement from a small inverter, and a decision takes about 70 ps at tt.

Sampler output creeping back
   After the decision the phase or its complement keeps moving while tp is high, which cut the
   pull-down holding the low output; it crept from 0.19 to 0.33 V. Small hold devices from each
   latch node to the tail, gated by the opposite output, keep it low.

One 16-leg mux node
   A single dynamic node took 140 ps from phase to fall, with ±10 ps from leg to leg, and a static
   NAND4 joining four nodes made the delay depend on the stack position. Four nodes of four legs,
   each with its own pull-up on ck and a reset that is on only while tp is low, give about 125 ps
   within ±2 ps.

TSPC toggle too slow
   The first TSPC clock_ff had 135 and 218 ps clock to Q, because coupling pulled its floating first
   node to 0.6 V when the clock rose. A clocked-inverter toggle with a hold latch gives 75 ps rising
   and 31 ps falling at tt, 104 ps rising at ss_hot (4 ps over the budget).

Slow tp
   tp carries about 170 fF of sampler clocks. A small driver gave an 80 ps edge and 224 ps from tp to
   sel; a 20u/6u driver gives 52 ps and 165 ps.

One-shot width
   The first relaunch one-shot used l = 0.4 um inverters and was 437 ps wide. Short inverters give
   116 ps at tt, but 169 ps at ss_hot and 85 ps at ff_cold, outside 100 to 150 ps.

Phase offsets do not exercise the sampler
   In a running loop the sampling point depends only on the loop delay modulo one tap, so offsetting
   the phase sources across a tap only moves the start-up. Stepping the replica delay in quarter
   taps (``core_delay.sp``) is the case that moves the sample across a tap; every period stayed a
   whole number of taps.

Closing the loop on transistors
-------------------------------

No operating point for the whole IP
   ngspice finds no operating point for the DLL on transistors: gmin stepping, source stepping and
   the transient operating point all fail in the CML divider's level-shift followers or in the
   swing replica, with or without nodesets on the replica and the divider latches, and with
   rshunt or a larger gmin. The line bench, which has no divider, PFD or lock detector, does
   converge. The closed-loop runs therefore start with ``uic`` from the bias block's settled
   voltages and the preset control on the filter capacitor. Every other node starts at zero, so the
   bias still restarts and the line settles about 25 ns into the run at tt; the preset is held
   until 30 ns to cover it.

Pump dead after a cold start
   The first closed loop on transistors drove vctl down while the PFD's UP pulses were three times
   as wide as its DN pulses. A PFD, pump and filter deck with ideal phase sources showed the same
   only when the pump started from a preset release rather than from a forced control voltage: the
   pump's self-biased cascode loop (vbpc from nref, nref through the vbpc cascode) also rests with
   vbpc at VDDL and nref near 0.2 V, where both pump currents are dead. A leak of about 1 uA on vbpc
   was too slow to pull it out within 30 ns. The pump now has a start-up: an inverter with a weak
   PMOS senses nref and, while nref is below about 0.3 V, pulls vbpc down. From a cold start the
   pump carries current about 25 ns after vtail comes up, and the same deck then charges vctl with
   the right sign for leads and lags of 380 ps.

Controller stops at the corners
   In the CI sign-off run the controller gave one edge after the relaunch and then stopped at
   ss_hot and ff_cold (code 0, 1.2 V), and at tt with a 1.26 V tile supply. At tt and 1.2 V it runs
   with whole-tap periods. The cause is not found yet; the loop and ctrl rows at those corners stay
   open.
