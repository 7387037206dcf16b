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
   1.24 ns at ff_cold (``cml_line.sp``, 100 to 240 uA), so the ff_cold end needed about 3:1 in
   current. Part of the V-to-I's floor current then came from an rppd on VDDA, because the bias unit
   moves 37 to 73 uA from ff_cold to ss_hot, more than the line's 1 ns current (since replaced, see
   'Long end short at 125 C'). The ``line`` bench
   gives 0.649 to 1.412 ns at tt, 0.621 to 1.304 ns at ff_cold and 0.921 to 1.486 ns at ss_hot, with
   presets of 0.970, 0.949 and 1.003 ns.

Line still slow at ss_hot
   At ss_hot the V-to-I's pair steered only about 75% of its tail with vctl at VDDL 1.14 V, so the
   ``line`` bench's shortest delay was 0.921 ns against 0.8 ns. A 2u/1u vref diode with 3.5 steered
   units gave 0.867 ns, but it made the tt preset 0.799 ns and pushed Gm at tt to about 420 uA/V, so
   it was reverted. The ss_hot clamp end is 1.486 ns, over the plan's 1.45 ns.

More floor and tail for ss_hot
   The V-to-I floor then took 3.35 bias units into the double diode and 37 uA a tail from the VDDA
   resistor at tt (was 2.56 units and 50 uA), which raised the ss_hot floor by 17 uA and kept
   ff_cold's at 112 uA. The steered tail went from 3 to 3.5 units, with the bias replica's tail to
   match and its vpre source trimmed from 27u to 25u. The ``line`` bench by hand gives 0.8895,
   1.3486 and 1.0448 ns (shortest, longest, preset) at ss_hot, 0.6069, 1.3424 and 0.9565 ns at tt
   and 0.5889, 1.3108 and 0.9662 ns at ff_cold, so ss_hot still misses 0.8 ns. The V-to-I's gain at
   the 1 ns control is 308, 262 and 318 uA/V at tt, ss_hot and ff_cold (``vtoi.sp``), its pole
   169.7, 138.5 and 199.0 MHz, and the model bench's lock at ss_hot moved from above 0.9 V to
   0.81 V.

Cell load runs out at ss_hot
   Above about 270 uA at ss_hot the cell's PMOS load has no gate drive left (vpl 0.15 V at 269 uA
   and 0.05 V at 360 uA), so the swing grows from 305 to 455 mV and the line stops getting faster.
   ``cml_line.sp`` at ss_hot with its currents changed gives 0.794, 0.729, 0.702 and 0.698 ns at
   226, 269, 320 and 360 uA, and the ``line`` bench runs about 1.26 times slower than that deck, so
   no V-to-I brings ss_hot below about 0.88 ns with this load. A 16u load in the cell and the swing
   replica gave 0.674 ns at 300 uA and 0.626 ns at 360 uA, but 5 to 8% more delay at every current
   at ff_cold. That is the next attempt on line_delay_min.

Cell load widened for ss_hot
   The load in the cell and the swing replica is now 20u/0.4u, the shortest hv PMOS, and the trim
   capacitor went from 3.5u x 3.6u to 3.15u x 3.2u to give back the extra drain capacitance.
   ``cml_line.sp`` at ss_hot, with its currents changed by hand, gives 0.611 ns at 300 uA (vpl
   0.41 V) and 0.531 ns at 360 uA (vpl 0.30 V), against 0.709 and 0.698 ns before, and ff_cold stays
   within 0.5 to 1.9% of the old load at every current. The ``line`` bench by hand gives 0.7629,
   1.3702 and 0.9875 ns (shortest, longest, preset) at ss_hot, 0.5966, 1.3260 and 0.9925 ns at tt
   and 0.5944, 1.3035 and 0.9988 ns at ff_cold, so line_delay_min is met at every corner, 7 ps
   inside the plan's 0.77 ns at ss_hot. This is the third attempt on that row, after the 2u/1u vref
   diode and the added floor and tail above.

Preset moved with the faster ss_hot line
   With the wider load alone the ``line`` bench gave a preset of 0.9071 ns at ss_hot against
   0.9670 ns at ff_cold, because the ss_hot line is faster at the preset current. The vpre
   replica's source went from 25u to 21u, which lowers the preset current by about 5% at every
   corner (``vtoi.sp``: 182.8, 222.2 and 152.2 uA at tt, ss_hot and ff_cold, from 192.4, 234.4 and
   158.8 uA), and the presets became 0.9925, 0.9875 and 0.9988 ns.

Swing loop slow at ss_hot
   At ss_hot the swing loop's pole in ``cml_line.sp`` was 47.9 MHz with the 12u load and 74.9 MHz
   with the 20u load, under the deck's 100 MHz. A 1:3 output mirror gave 103.8 MHz there but
   7.9 dB of peaking at ff_cold, from the second pole of the 1u mirror devices. The mirrors are now
   0.5u long with a 1:2.5 output, which gives 108.1 MHz at ss_hot, 202.2 MHz with 0.99 dB of peaking
   at tt and 278.2 MHz with 2.30 dB at ff_cold (119.2 MHz and 0.35 dB at tt, 190.2 MHz and 1.95 dB
   at ff_cold before). The line's delay moves by less than 0.4%.

Line slow to follow a control step
   The model bench's 20 mV control steps at the lock point moved the line by only 0.07, 0.13 and
   0.15 of its settled change by the second reference cycle at tt, ss_hot and ff_cold (the
   clean-clone CI run of 6689bc4). A transient of the bias nodes in the same deck showed that vtail
   took about 1.4 ns to reach half its change and that vpl lagged it by a further 1.8, 3.2 and
   1.2 ns, so the swing loop was the slower pole (crossover 50, 105 and 153 MHz at ss_hot, tt and
   ff_cold in a swing-loop deck). The tail unit is now 10u/0.5u (a quarter of the gate area at the
   same W/L), the V-to-I drives one such diode instead of two 20u/1u units, and the current this
   frees runs a faster swing amplifier (20u/0.5u pair, 0.4u mirrors) whose tail is a quarter tail
   unit on vtail, so its gain rises with the current where the replica's own gain is lowest. A
   0.6 pF capacitor holds the reference tap, which xin2's gate kicked on every step. With the model
   bench's line deck by hand the response by cycle is 0.033, 0.038, 0.606, 1.033 and 1.070 at its
   peak at tt, 0.046, 0.129, 0.375, 0.689 and 0.893 at ss_hot and 0.025, 0.050, 0.877 and 1.141 at
   its peak at ff_cold, so no corner reaches 0.9 by cycle 2 and ff_cold overshoots by 14% against
   10% (open item line_response). A version with a half-unit amplifier tail gave 0.819, 0.522 and
   1.008 (peak 1.075) at cycle 2, but drew 137 uA more from VDDA at tt, and the IP has only 0.9 mW
   left under its power limit there, so it is not used. A capacitor from the V-to-I pair's source
   to vtail, meant as a feed-forward zero, slowed vtail instead and was dropped. The line deck's VDDA current at the tt lock
   is 8.0911 mA against 8.0866 mA before. The swing stays within 238 to 313 mV in the cell and 281
   to 312 mV in the replica over 100 to 250 uA at the three corners (``cml_cell.sp``).

Line slower at the same current with the 0.5u tail
   At the same diode current the cell was 1.5 to 2.8% slower (68.9 against 67.0 ps at 150 uA at
   ss_hot), because the short tail sits slightly below the diode, and the ``line`` bench's ss_hot
   short end rose to 0.775 ns. The V-to-I's steered tail went from 3.5 to 4.25 units, and the vpre
   replica's tail in the bias block from 56u to 68u to match. The ``line`` bench by hand then gives
   0.5722, 1.3552 and 0.9813 ns (shortest, longest, preset) at tt, 0.7477, 1.4049 and 0.9838 ns at
   ss_hot and 0.5596, 1.3204 and 1.0075 ns at ff_cold.

Tail gates slow to charge at ff_cold
   With 3.5 steered units the model bench stopped at ff_cold, because at its first level the line
   delay still moved by 0.46% between two windows 36 ns after a start from zero. The pair's tail
   gates hold about 1.7 pF in weak inversion and were charged by a quarter unit. The tail diode now
   takes half a unit on two 16u fingers, and the current is within 0.5% by 25 ns
   (``vtoi_start.sp``).

V-to-I deck on an ideal unit
   ``vtoi.sp`` ran the V-to-I from an ideal 50 uA unit, while the bias gives 37, 53 and 73 uA at
   ff_cold, tt and ss_hot, so its ss_hot curve read 107 to 231 uA where the real one is 135 to
   269 uA. The deck now copies vbn from a bias run at the corner.

Shunt resistor
   The cell's and swing replica's shunt rppd went from 15u to 22u with the 20u tail unit, which
   keeps delay times current within the cell law at the new floor current.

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
   A 40-seed run with the kit's mismatch libraries gave the first converter a rise-delay sigma of
   3.4 to 4.1 ps against the plan's 1.1 ps, with a 2 kOhm and 30 fF source. The design deck now
   drives the converter from two ``cml_cell`` stages at 150 uA with a third as the next load. The
   line's differential slope at the crossing is 2.5 mV/ps, about half of what the old source gave,
   and on it the old converter spread by 5.0 ps at tt and 8.0 ps at ss_hot
   (``cml2cmos_mismatch.sp`` at each corner, 20 samples).

HBT preamplifier ahead of the followers
   An npn13G2 pair (two Nx=1 per side, 100 uA, 3 kOhm, gain 5.8) now drives the followers. The lv
   pair is 6u with a six-unit tail and the pull-down is 0.6u/0.26u. ``cml2cmos.sp`` gives rise
   delays of 105 ps at tt, 104 ps at ss_hot and 101 ps at ff_cold. ``cml2cmos_mismatch.sp`` (30
   samples, ``--seed 1 --case samples=30``) gave 3.3 ps at tt, 7.5 ps at ss_hot, 2.9 ps at ff_cold and 3.6 ps at ss and -40 C,
   against 1.1 ps. The tt spread splits into preamplifier 1.8 ps, lv pair 1.3, mirror 1.3, output
   stage 1.0 and followers 0.8, so no single group carries it. Each converter draws 0.58 to
   0.76 mW, against 0.3 mW in the plan.

Kit HBT mismatch does not scale with Nx
   The kit draws each npn13G2 instance's area with a 10% sigma whatever its Nx, about 2.6 mV of
   Vbe per device at 25 C, so only the number of instances helps. Four Nx=1 devices per side added
   11 ps to the driving cell at tt and spread by 3.4 ps against 3.0 ps with two
   (``cml2cmos_mismatch.sp`` at tt, 20 samples), so the preamplifier keeps two.

Mismatch libraries with a second npn13G2
   Loading ``hbt_typ_mismatch`` ahead of the plain HBT section stopped ngspice with "Mismatch: 9
   formal but 8 actual params" on every npn13G2, because the plain library defines the subcircuit
   again. The mismatch decks carry their own corner lines with the ``_mismatch`` sections, one
   deck per corner, and draw each sample with ``setseed`` and ``mc_source``.

Converter spread at ss_hot
   At ss_hot the amp node reaches only 0.88 V because the 300 mV follower swing does not switch the
   lv pair fully on a six-unit tail, so the output trips on a slow part of the ramp (7.5 ps). A
   four-unit tail gave 3.8 ps but a 141 ps rise delay (20 samples), and a 4u driver PMOS with five
   units gave 5.9 ps at 116 ps.

Emitters float with the bias dead
   With vbn at 0 the follower sinks are off and the emitters rose to 1.72 V at ff and 125 C, above
   what the lv pair's gates may see. A 2u/0.5u hv PMOS from each emitter to ground, gated by vbn,
   holds them at 1.25 V with the bias dead and stays off in operation (``cml2cmos_op.sp``).

Converter at the slow-cold crossing
   At ss, -40 C and 1.71/1.14 V the followers' Vbe of about 1.0 V leaves the lv pair's tail at
   20 mV, and the rise delay is 144 ps against 120 ps (``cml2cmos.sp`` with that corner written by
   hand). It stays open.

Converters load the line
   The preamplifier's four bases and their Miller capacitance add about 10 ps to each cell at
   150 uA and tt (59.6 to 69.9 ps in ``cml2cmos.sp``), about 0.17 ns on the whole line.

P0 converter heavier than the others
   In the ``dll`` bench at tt without mismatch the P0 converter's first stage took 97.9 ps against
   94.8 to 95.1 ps for P1 to P16, because its inv_2 dummy loads more than one sampler and one mux
   leg.

Slow falling edge
   The falling edge lags the rising one by 58 ps at tt and 132 ps at ss_hot, because it goes through
   the mirror path. Only rising edges are used by the PFD, samplers and mux, so it is kept for now.

P0 converter dummy set to the idle controller
   At ff_cold the dll bench put the taps 2.39 ps away from the PFD inputs' error (+4.21 ps at the
   CML nodes, +1.82 ps at the PFD inputs). A deck with the converters of P0 and P16 on one tap
   under their dll loads gave P0 1.20 ps later at the output and 1.95 ps later at the aux node,
   with or without the PFD and lock_detect on the aux nodes, so the PFD and lock detector inputs
   were already balanced. The dummy of 'P0 converter dummy heavier than the controller' had the
   controller's gates, but its sampler device's source and drain sat on vss, so it inverts fully, while the idle sampler's source sits on a tail that the hold and precharge
   devices keep near vddl less a threshold, and it barely inverts. dummy_load is now a copy of
   edge_detect's input half with tp low and of a deselected edge_mux leg, and the pair deck gives
   -0.003 ps at the output and +0.033 ps at the aux node.

   ======  =========================================  ===========================================
   Node    Load before                                Load after
   ======  =========================================  ===========================================
   p0o     inverter 0.3u/0.5u, sampler device 1u and  copy of edge_detect's input half with tp
           mux leg 1u, each with source and drain on  low (inverter, input and reference devices
           vss                                        1u on a 4u tail that is off, 0.3u hold and
                                                      precharge devices) and a 1u mux leg under
                                                      a 2u select device that is off
   p16c    edge_detect sampler 16, idle, and          unchanged
           edge_mux leg 16
   p0a     PFD ref input, lock_detect p0c             unchanged
   p16a    PFD fb input, lock_detect p16c             unchanged
   ======  =========================================  ===========================================

   ======================  ==============================  ==============================
   dll bench, nominal      CML / PFD inputs before (ps)    CML / PFD inputs after (ps)
   ======================  ==============================  ==============================
   ff_cold                 +4.21 / +1.82                   +2.03 / +2.32
   tt                      +0.36 / -1.68                   -1.66 / -1.45
   ss_hot, settle 80 ns    -0.49 / -2.04                   -2.65 / -2.03
   ======================  ==============================  ==============================

   interval_err_ps went from 4.391 to 2.349 ps at ff_cold and from 1.126 to 1.106 ps at tt
   (``benches/dll.py`` by hand at 4995182 and d7e6343). The taps now sit on the PFD and pump's
   own balance, which is negative at tt and ss_hot, so the error there grew in magnitude while
   the worst corner fell from 4.21 to 2.65 ps. A residual 0.3 to 0.4 ps, P0's converter faster,
   comes from the line's input side (D0 is fed by cmos2cml), since the pair deck with equal inputs
   shows none.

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
   ss_hot on the first deck.

Pump start-up held on
   The kick inverter senses nref through a short NMOS and, at the operating nref of 0.37 V, loses
   to its PMOS, so at tt it sinks 65 uA and holds vbpc at 15 mV, which alone puts the UP/DN
   mismatch at -2.3% (``pump.sp``, tt, on the 20u tail unit; the old deck ran the pump from a 5 um
   diode at four times the tail unit's current and hid it). A kick inverter that senses pref lets go
   at every corner (kick at 1.4 to 3.5 mV, and 0.99 of the operating current 100 ns after a dead
   start), and with 8u DN switches the mismatch over vctl 0.35 to 0.85 V at VDDL 1.14 V became +0.51
   to -1.21% at tt, +1.71 to -3.56% at ss_hot and +0.26 to -0.71% at ff_cold. In the closed loop at
   tt with the first-cut PFD, that pump settled at -26 ps (8u DN switches) and -31 ps (4u) of
   static error, against -8 ps with the first-cut pump, because the first-cut PFD's switching
   charge had been balanced against the stuck start-up. The first-cut pump stays in, and the
   start-up, the pump's match at VDDL 1.14 V and its k of 0.73 to 0.78 against 4/5 stay open.

Switching charge from the PFD outputs
   In the first-cut PFD upb crosses about 50 ps after up while dn leads dnb, so UP breaks before
   make and DN makes before break. ``pump_charge.sp`` gave 2.6 fC a cycle at tt and vctl 0.6 V,
   which is -22.6 ps of static error, and the stored charge follows the headroom at each vctl.
   The earlier estimate of 6 ps came from a deck that ran the pump at about four times its current
   with ideal complementary pulses, and the loop's 0.27 ps came from the CML taps, where the
   converters' load offset adds to the error at the PFD inputs.

lv input pair over-voltage in the V-to-I
   With vctl at 0 the lv pair's drain followed its diode load to 1.56 V at ff, 125 C and 1.89 V,
   and to 1.67 V with the bias dead, because the bleed hung on vbn. Each drain now sits under an hv
   cascode whose gate comes from an rhigh divider at 0.87 of VDDA, with a resistor bleed that needs
   no bias. ``vtoi.sp`` sweeps -40 to 125 C with the bias alive and dead and gives at most 1.03 V at
   ff_cold's 1.89 V.

Bias core over-voltage with the reference stopped
   The K = 4 device and the vpre replica's input saw 1.41 to 1.51 V with the clock stopped. Both
   drains now sit under hv cascodes on a divider at 2/3 of VDDA. ``bias.sp`` holds the clock and
   sweeps -40 to 125 C, and the highest lv node is 0.87 V at ff_cold.

Slow switched-capacitor phases at ss_hot
   The nor2_1 phase gates reached only 0.92 V in a 300 ps phase at ss_hot, so the switches stayed
   half on. Each phase is now buffered by a buf_2 with the non-overlap taken after the buffer, and
   the switches are 8u. ``bias.sp`` gives a charge fraction of 0.983 and a Gm at vpre of 245 uA/V
   per tail at ss_hot (199 before). The remaining 1.6% is the lag of the capacitor behind vsrc
   while the core current flows, and the deck's 1% check still fails.

Cascode divider slowed the bias
   The first cascode dividers carried 4 uA into 0.15 pF, and the bias was still 15% off its final
   current at 50 ns at tt (``bias.sp``). Without the capacitor and at about 10 uA, it is within 1%
   by 50 ns at tt and ff_cold and within 0.03% at ss_hot.

vbn slewing after a restart
   The converters hang about 170 unit gates on vbn. In the ``line`` bench vbn fell to 0.55 V at the
   start and recovered with an 18 ns time constant through one 5u/1u diode. The diode is now three
   units.

cmos2cml tail without headroom
   At ss and -40 C the hv pair, driven only to VDDL, left the common node at 0.15 V with the hv tail
   in triode. The pair is now 40u/0.45u and the tail is lv, fed from one bias unit through a PMOS
   mirror. ``cmos2cml.sp`` gives a tail Vds of 0.254 V against 0.124 V of saturation at ss and
   -40 C.

Extra poles near the loop bandwidth
   The V-to-I's pole is 305.5 MHz at tt, 244.2 MHz at ss_hot and 391.1 MHz at ff_cold (``vtoi.sp``
   AC by hand on the floor of 'Long end short at 125 C'), and the swing loop's pole 119 MHz with
   0.35 dB of peaking (``cml_line.sp`` AC at tt, run before the last V-to-I and bias changes, which
   that deck does not include).

Loop gain
   From ``bias.sp``'s Gm at vpre, the pump deck's k at 200 uA and C_F, with delay taken as 1/I,
   beta is about 0.14 at tt, 0.100 at ss_hot and 0.158 at ff_cold. The spread comes from the bias
   Gm per unit C_R, which is 22% lower at ss_hot than at ff_cold. C_F simulates 1.68 pF at tt,
   1.84 pF at ss_hot and 1.51 pF at ff_cold (``loop_filter.sp``). The model bench, which takes the
   PFD's own gain into the loop, gives higher figures (see Model bench).

Pump start-up held on
   The kick inverter sensed nref, which runs at 0.37 V right on its trip point, so at tt it sank
   65 uA and held vbpc at 15 mV. It now senses pref, which falls to ground only in the dead state
   and runs at 0.5 to 0.6 V. ``pump.sp`` gives a kick current of 6e-5, 5e-4 and 1.4e-5 uA at tt,
   ss_hot and ff_cold, and 0.996, 0.997 and 0.994 of the operating current 100 ns after a dead
   start.

Switch handover in the PFD outputs
   With the start-up released, the first-cut PFD and pump balanced at -27 to -32 ps over vctl 0.45
   to 0.75 V at tt (``pfd_balance.sp``). UP's off switch opened 50 ps before its on switch closed,
   so the cascode drain charged up and then emptied into vctl. Driving each on switch one stage
   ahead of its off switch gave +5.4 ps at 0.65 V, but the balance then fell by about 50 ps per volt,
   because a switch that turns alone does so at a threshold set by its source, which follows vctl.
   Drives that cross together were flat in vctl (+21 ps) but crossed at mid-rail, where both DN
   switches are off. The final drivers are skewed so that each pair hands over while both switches
   conduct: -2.8, -1.0 and +2.0 ps at 0.45, 0.6 and 0.75 V at tt, and -1.6 to -0.4 ps at ff_cold.

Dummy follower offset
   The one-stage follower holds the pump's dummy from +14 to -14 mV of vctl over 0.35 to 0.85 V at
   tt, because its input pair runs at unequal drain voltages. A two-stage follower held it within
   1.1 mV, but the charge gain rose from 1.05 to 1.35 to 1.55 of Icp (``pfd_balance.sp``), so the
   one-stage follower stays.

P0 converter dummy heavier than the controller
   In the ``loop`` runs the path from CML crossing to PFD input was 7.2 ps longer for P0 than for
   P16 at tt and 7.0 ps at ff_cold, so the taps settled 7 ps away from the PFD's balance. P0's
   inv_2 dummy made its first stage 3.1 ps slower than P16's under the controller's gates. The
   dummy is now built from the controller's own per-phase gates (detector inverter, sampler input
   and mux leg), and in loop runs with the new PFD and pump on a frozen tree the taps settled at
   0.13 ps at tt and 0.23 ps at ff_cold, against 6.2 and 5.8 ps with the inv_2 dummy.

Balance at ss_hot
   ``pfd_balance.sp`` at ss_hot gave -11.1, -3.8 and +12.9 ps at vctl 0.45, 0.6 and 0.75 V, against
   3 ps in the plan's budget, and the closed loop at ss_hot settled at +21 ps (``loop`` bench in the
   CI run of 595f167), because it locks near 0.81 V, where the UP stack on VDDL 1.14 V has 0.33 V.

UP equaliser, set back
   An equaliser trimmed the UP gate so that a quarter-scale copy of the on path, running UP into
   DN, held its midpoint on vctl. We kept the UP stack on VDDL, because hv PMOS switches with a
   threshold near 0.85 V would get little overdrive from the 1.14 V PFD outputs and would change
   the handover that the PFD's skewed drivers set. ``pump.sp`` gave +0.27 to -0.50% over 0.40 to
   0.90 V at ss_hot and within 0.27% over 0.35 to 0.85 V at tt and ff_cold, ``pfd_balance.sp`` gave
   +2.3 ps at 0.81 V at ss_hot, -1.0 ps at 0.6 V at tt and -0.6 ps at 0.51 V at ff_cold, and the
   ``loop`` bench by hand settled at +1.0 to +1.9 ps at ss_hot (code 80, against +21 ps) and gave
   spe_ps 0.321 at tt. The figures below record how it got there and why it is not in the IP.

   The first trim amplifier had its output on the UP gate, which sits at 0.48 V at ss_hot, so its
   vctl transistor had almost no drain voltage above vctl 0.7 V and the mismatch stayed at -2.7% at
   0.85 V. Both drains of the pair then went onto diodes, mirrored onto the gate. With 1.6 pF from
   the copy's midpoint to ground as the trim loop's compensation, a 20 mV step of vctl moved the
   held UP current by 8% for about 20 ns and it rang, because the charge for that capacitor reached
   vctl four times over through the main UP, a negative capacitance of the order of C_F. The
   capacitor (2.5 pF behind 3 kOhm) went to vctl instead. The copy's 1u DN switch ran 0.85% weak at
   a 225 uA tail and became 1.2u, and the dummy follower, 30 mV below vctl at 0.81 V at ss_hot
   (+29 ps of balance), got a 4u/2u pair, 32u loads and a 0.9 pF capacitor.

   The ``line`` bench, which starts the IP from its dead state, then put the preset at 0.7867 ns
   at tt and 0.8348 ns at ss_hot (vctl 0.799 and 0.976 V, against 0.9925 and 0.9875 ns on the
   first-cut pump). The pump takes about 55 ns to start at tt, and when it does, the midpoint slews
   by 0.5 V in 10 ns and the 2.5 pF capacitor drives about 75 uA into vctl, which the preset switch
   passes on to vpre, a high-impedance bias node. With the capacitor on the dummy instead, vctl
   stayed on vpre through the preset, but the dummy of a pump held on wanders far from vctl, and
   ``pump.sp``'s cold start gave 1.09 and 1.28 of the operating current after 100 ns at tt and
   ss_hot. The first-cut pump is back in the IP. A trim loop whose compensation neither loads vctl
   nor follows the dummy is the next attempt on pump_match.

PFD overlap still long
   With the skewed drivers the mid-rail overlap of the on drives is 182, 254 and 135 ps at tt,
   ss_hot and ff_cold (``pfd.sp``), against 60 to 120 ps, and the reset cycle is 519 ps at ss_hot
   (525 ps on the first cut by the same deck). The loop now rings once before it settles (15, 3.5,
   7.0 and 6.1 ps over 30 to 80 ns at tt), as the detector's charge gain is 1.1 to 1.3 against
   about 1.05 before.

Charge at the preset release
   The preset switch's PMOS opened an inverter delay after its NMOS and left its channel charge on
   vctl, +2.97 mV at the release at tt in the ``dll`` bench. That is about two cycles of correction
   of the wrong sign there, so the error grew for five cycles after the release and came back to its
   release value only eight cycles later (open item pump_release). Both gates now turn over together,
   through two inverters and through a pass gate and an inverter, and a dummy for each switch takes
   back its charge. ``loop_filter_release.sp`` gives 0.07, 0.03 and 0.24 mV at tt, ss_hot and
   ff_cold against 3.17, 3.05 and 2.93 mV, and the ``dll`` bench by hand shows the first correction
   1.7 ns after the release at every corner. The PFD's enable and the pump's start-up were not the
   cause, and the pump still lets go at every corner (``pump.sp``, its kick node at 3.4, 6.0 and
   1.5 mV). The dummies raise C_F by about 1.4%.

Dummy follower offset at ss_hot
   The single-stage follower held the pump's dummy 27 mV below vctl at the ss_hot lock (0.758 V on
   a 1.14 V VDDL), because its two mirror drains sat 0.24 V apart. Both switches of a pair conduct
   while they hand over, so the offset put -2.4 fC a cycle into the filter, and the DLL settled at
   +11.5 ps at the CML taps. A dummy capacitor of 30u instead of 12u changed nothing, and raising
   vbpc made the held match worse (-1.47 to -3.00% against -1.35%). The follower is now a two-stage
   amplifier of m=4 units, compensated by a 30u Miller capacitor in series with an rppd, and holds
   the dummy within 2.3 mV of vctl (``pump.sp``, which now fails beyond 3 mV). Without the resistor
   it peaked by 29 dB at 90 MHz at ff_cold, and single 64u PMOS devices put its input pair in triode.
   It draws about 45 uA more from VDDL.

DN switch drop
   With the dummy at vctl, ss_hot gave +1.45 fC a cycle and -5.5 ps at the CML taps. The 4u DN
   switches dropped 0.36 V and the DN cascode followed dnd through each handover. With 8u DN
   switches, and without the PFD's 4u gate loads on dn and dnb that had matched the old sizes, the
   ``dll`` bench by hand settles at -0.97, 0.70 and 4.04 ps at the CML taps at ss_hot, tt and
   ff_cold (-2.44, -1.29 and 1.46 ps at the PFD inputs), and the net charge at zero error is
   +0.35, +0.26 and -0.35 fC a cycle.

PFD gain near zero, still open
   The accurate dummy showed a PFD and pump gain of 1.31, 1.41 and 1.45 of the held current at
   +-20 ps at ss_hot, tt and ff_cold, against 0.85, 1.19 and 1.23 with the old follower, whose sag
   grew with the error and hid part of the PFD's excess gain. Each output's turn-off delay grows
   with its own pulse width (DN from 181 to 192 ps at tt), so the gain at 5 ps is 1.21 to 1.33 times
   the gain at 100 ps (``pfd_gain.sp``) against 1.15. Turning the outputs off with a NAND of the
   sense output and reset_b gave a dead zone, and the same with two inverters of delay a ratio of
   1.38, so both were dropped (open item pfd_gain).

Pump ratio for the loop's bandwidth
   With the faster line the model's closed-loop bandwidth is 15 to 25 MHz for beta of about 0.073
   to 0.104 at tt, 0.070 to 0.098 at ss_hot and 0.075 to 0.108 at ff_cold (the step responses of
   'Line slow to follow a control step' in ``model.params.closed_loop``). With the new PFD and pump
   at their 4/5 ratio, beta from the blocks is about 0.138, 0.097 and 0.167, because the PFD's gain
   and K_line both rose. A 3/5 ratio was tried. The loop bench by hand at tt then gave beta 0.1066
   from the blocks (PFD gain 1.459, K_line 1.4907 ns/V, C_F 2.1253 pF), which is 25.9 MHz, with
   lock_cycles 38, spe_ps 0.188, interval_err_ps 3.653, period_ns 4.0012, droop 248.86 and 1.77 ps
   and power_mw 24.091. Its transistors' step tail, however, fits a beta of only 0.0677, which is
   13.5 MHz by the same closed loop, so model_err_pct was 57.32 (26.31 with 0.0884 against 0.1117
   before the PFD and pump work). The gain that the pump deck gives with vctl on a source is 1.57
   times what the closed loop shows. The ``dll`` bench by hand with the 3/5 pump also settled
   further out, at -3.65 and 4.47 ps at the CML taps at ss_hot and ff_cold (-0.68 ps at tt), than
   with 4/5 (-0.97, 4.04 and 0.70 ps), because part of the pump's offset does not scale with its
   current. The ratio is therefore back at 4/5, which, scaled by 4/3 from the 3/5 run, puts the
   transistors' tail near beta 0.090 (20.0 MHz) at tt (the CI run gives the figure), and the model's figure stays outside its window until the block measurement
   that overstates the gain is found (open items dll_bandwidth and model_agreement). A 38u C_F
   would have put the model's figure at tt inside the window with the 3/5 pump while taking the
   transistors' loop further below it, so it was not used. Between corners beta spreads with the
   V-to-I's gain against C_F (135, 116 and 190 uA/V a pF per tail at tt, ss_hot and ff_cold), not
   with the pump.

PFD and lock detector
---------------------

Figures from ``benches/cells/pfd.sp``, ``lock_detect.sp`` and ``lock_detect_threshold.sp``.

PFD gain near zero
   A reset gate placed straight on the flops' internal node shortened the later pulse for small
   errors, and the gain near zero was 1.9. Buffered sense inverters and an AOI reset gate with
   swapped stacks give 1.1.

Overlap over budget
   The reset loop of the first-cut PFD is three loaded stages, 163 ps at tt and 229 ps at ss_hot,
   against 60 to 120 ps. A faster loop reached 119 ps at tt but raised the gain near zero to 1.45.

Faster PFD limit-cycles the loop
   A PFD with rebuilt output chains (each on-switch driven one stage after its off-switch) and a
   resized reset gate gave an overlap of 60.3, 83.1 and 120.05 ps at ff_cold, tt and ss_hot, a
   reset cycle of 247 to 467 ps (``pfd.sp`` on that circuit), and 0.04 fC of net charge a cycle at
   tt and 0.6 V (``pump_charge.sp``). Its gain near zero was 1.7 to 1.8, against 1.1. In the closed
   loop at tt with code 156 it limit-cycled at about plus and minus 30 ps with a 25 ns period, and
   with the first-cut PFD and the new pump's 8u DN switches the error stayed at -26 ps. With the
   first-cut PFD and pump the same run settled to -7 ps. The first-cut PFD is kept, so its overlap
   stays open, and the redesign waits until its gain near zero is back near 1.

Enable opened late
   The first enable chain used l = 0.5 um stages and opened the PFD 0.83 ns after P0. Plain inverters
   open it after 0.35 ns at tt and 0.49 ns at ss_hot.

Lock detector at the slow clamp
   At either clamp P16 is about 0.45 ns from P0, so both p16c samples are set and the slow clamp
   read as fast at ss_hot (``lock_detect.sp``). When both samples are set, the side now comes from
   the PFD, as dn sampled on the rising edge of up, with a keeper because up pulses leave that node
   floating. Every clamp and line reads correctly at tt, ss_hot and ff_cold, and the thresholds are
   +81.5/-71.8 ps at ss_hot, +59.1/-50.3 ps at tt and +45.4/-33.7 ps at ff_cold
   (``lock_detect_threshold.sp``). P12 sampled on P0 changes only at line delays of 2/3 and 4/3 ns,
   so p12c keeps its dummy load.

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

Controller stops after the relaunched edge
   pulse_gen ended tp only when Q's toggle reached its XNOR, and the mux holds ck until tp falls. In
   the ``ctrl`` bench at ss_hot, code 0, tp stayed high 575 ps after Q fell while the replica
   brought the next arrival back 580 ps after Q, so tp was low for about 230 ps and the mux group
   whose phase was still high did not precharge. The runt ck did not toggle Q, and with Q and the
   replica at one level nothing fired again. ff_cold and tt at 1.26 V hit the same race. tp now
   ends on ck through an armed latch that is set again while the replica output differs from Q,
   and the ``ctrl`` bench gives no glitch at tt and ff_cold at 1.2 and 1.26 V.

Re-arming after ck
   With the armed latch and a 0.5 um XNOR, arrive fell 255 ps after Q at ss_hot and armed took
   another 200 ps to set, as long as a fast code 0 replica, so the loop stopped again at tt. The
   XNOR (1 um and 2 um) and the set device (2 um) were widened.

Six-stage replica rejected
   Six stages with bit 7 as one 333 fF load and bit 8 as two 218 fF loads put code 0 at 432 ps at
   ss_hot against 508 ps. An inv_1 node with 333 fF does not settle in a 2.2 ns half period, so at
   tt code 173 the rising delay fell from 1045 ps on the first edge to 727 ps on later ones, and
   the ``ctrl`` bench counted short periods at n = 32. The replica keeps eight stages.

Pass gates share their drain
   Replica pass gates of 0.9 um and wider have two fingers around a drain on the chain node, which
   took code 0 from 423 to 388 ps at tt (replica and shifter into 12 fF).

Replica delay follows the half period
   The large loads settle only partly in short half periods. At ss_hot, code 73 with 2.1 ns halves
   falls through in 1042 ps against 1157 ps from rest, so the ``ctrl`` bench measures the replica
   alone while toggling it. At 0.9 V the toggling rate is still too slow, and the bench counts two
   periods one tap short at tt (n = 40) and at ff_cold (n = 32) that the circuit does not make.

First fall after the relaunch
   clock_buf enables the tile clock on Q's first fall, after which Q drives a switching nand and
   falls 13 to 20 ps later. The tile's first edge is the second rise, so the ``ctrl`` bench counts
   periods from the second rise and the second fall.

Slow samplers at the boundary
   A phase moving at the sampling instant leaves its sampler undecided. In the ``ctrl`` bench's
   n = 24 staircase at ss_hot and 1.2 V, sel6 and sel7 both sat near mid-rail for about 600 ps, Q
   fell 474 ps after its phase instead of about 235 ps, and the period was 58 taps against 50 to
   52. The samplers need faster regeneration or a buffered decode, and tile_span at ss_hot stays
   open.

Period at code 0 and ss_hot
   tp now ends on ck, tp_b comes from one wide gate, the shifter's output stage is doubled and the
   replica pass gates share drains. The ``ctrl`` bench at ss_hot still gives 2.9372 ns (47 taps)
   against 2.5 ns. Each half period needs about 125 ps less: D_o is 230 to 295 ps, the replica and
   shifter about 555 ps, pulse_gen about 180 ps and the sampler about 40 ps.

Replica not monotonic in code
   The replica and shifter sweep in the model bench at tt gave 1395 ps at coarse 7 and 1124 ps at
   coarse 8, with similar drops at 15 to 16 and 23 to 24, and load-bank bit 3 adds less than bits 0
   to 2 together. The calibration search assumes a count that falls with the code, so it can settle
   on the wrong side of a drop.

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
   taps (``core.sp`` with ``--case cload=13.5f`` to ``14.5f``) is the case that moves the sample across a tap; every period stayed a
   whole number of taps.

Period at code 0 and ss_hot, second attempt
   pulse_gen now has 8 um legs and a 28 um tp driver with Q's and in's slow loads moved to local
   copies, clock_ff's rising pull-up is 12 um, and edge_mux has a 3 um ck reset and 4 um pull-ups.
   With these the ``ctrl`` bench gives 2.2501, 2.7500 and 1.8748 ns at code 0 at tt, ss_hot and
   ff_cold (by hand, 1.2 V), so ss_hot still misses 2.5 ns by four taps. A replica with seven
   stages and a one-stage inverting shifter, with pass gates at 0.7 of their width, gave 2.4999 ns
   (40 taps) at ss_hot, but its coarse taps then moved the period by up to 11 taps against a fine
   bank of 6. Even with the fine capacitors doubled (7 to 57 fF) the loop bench's search found no
   64-tap code at tt (codes 189 and 190 gave 63 taps on the transistor controller, where the
   ``ctrl`` bench's own runs had given 64 at code 190), so that replica and shifter were set back.
   A replica whose fine bank spans a coarse step at every corner is the next attempt.

Re-arm waited for ck
   With the faster replica the code-0 arrival at ss_hot came before pulse_gen had re-armed. ck stays
   high until its reset wins, and the 1 um reset could not pull it down while the selected leg still
   held its group low, so ck fell 505 ps after it rose and armed was set at 515 ps, after the falling
   arrival at 491 ps. A 3 um reset ends ck with tp and took the falling pulse delay from 176 to
   145 ps (``ctrl`` short run at ss_hot, 1.2 V).

Sampler decode
   The pmos nor3 decode on the latch outputs took about 140 ps at ss_hot and loaded the latches, so
   sel came 290 to 330 ps after tp. Each latch output now drives one small inverter into a nand3 and
   an inverter, with a 4 um tail and 1.5 um latch nmos, and sel comes 263 to 276 ps after tp in the
   ``ctrl`` short run at ss_hot, against the plan's 220 ps.

Slow samplers at the boundary
   A phase that crosses mid-rail within a few picoseconds of the sampling instant, about 40 ps after
   tp's mid-rail crossing at ss_hot, leaves its sampler undecided for 300 to 500 ps, so sel follows
   the selected phase and ck is 40 to 90 ps late. With the shorter replica that was later set back
   the ``ctrl`` bench counted 1, 7 and 2 glitches at ss_hot and 1.2, 0.9 and 1.26 V (code 0 at
   0.9 V had sel at 474 and 512 ps after tp), and none at tt and ff_cold. With the replica kept it
   counts 0, 0 and 7 at ss_hot, none at ff_cold and tt 1.2 and 1.26 V, and at tt and 0.9 V it stops
   with two sel lines high at one ck (``ctrl`` bench by hand). A decode that does not wait for the middle sample (sel(m+6) from sample m-1 high,
   m not high and m+1 low) gave 6 glitches in the code-0 run at 0.9 V, because the late sample then
   moves sel by a tap. A faster-regenerating sampler is the next step.

Two sel lines at one ck
   At tt and 0.9 V the ``ctrl`` bench found two sel lines high at the ck of 19.020 ns and stopped,
   so tile_span had no figure there. Such an edge has no single phase for the output delay, and the
   mux passes the earlier of the two, so the bench now leaves it out of the delay means and counts
   it as a glitch of its own, on top of any glitch its period gives.

ck group nodes above VDDL
   The edge_mux keepers were gated by ck, so they let go while ck rose, and ck's edge pushed charge
   into the unselected group nodes through the pull-ups' gate overlap. The ``ctrl`` bench's
   ``mux_peak_v`` was 1.476 V at ff_cold, 1.399 V at tt and 1.319 V at ss_hot, against the 1.32 V
   limit of the thin-oxide devices. Each keeper is now held on by its node's own inverter, which
   bleeds off about half of the kick, and a ck_b node, discharged from the same inverters while tp
   is high, takes back most of the rest through a 2.5 fF MIM capacitor on each node. The select
   devices are folded on a shared drain to pay for the added load, so the output delay and the
   period tap counts did not move. The nodes now peak at 1.310, 1.245 and 1.178 V (``ctrl`` bench
   by hand), and the row mux_headroom of the project's own configuration holds them to 1.32 V at
   every corner. At ff_cold about 45 mV remains above VDDL, because ck_b falls about 40 ps after
   ck, and the sel line's overlap adds a similar step when it rises. A stronger keeper cost 4 to
   13 ps of delay, and even 2.4 ps moves the ff_cold code-0 half period onto the next tap.

Controller operating points by source stepping
   Every controller deck of the ``ctrl`` bench found its operating point by dynamic gmin stepping,
   about 1,950 Newton iterations and 8 s of the 18 to 70 s that one run takes (ss_hot at 0.9 V,
   n = 32). The controller decks now use source stepping alone (``gminsteps=0``), about 350
   iterations. The two methods left the retime flop of clock_buf, which has no reset, in opposite
   states. With en_q low the first replica pass of the n = 40 run at ss_hot and 1.2 V came 37 ps
   sooner and every later edge a tap later, and tt at 1.26 V counted a glitch at n = 32 (code 137)
   where it had none. The figures were taken with en_q high, so the decks hold the flop in that
   state while the operating point is found, and every run checks that the enable was high at the
   relaunch and stayed high. The chip can power up in either state, so the low state stays an
   open item (clock_buf_power_up). The replica-alone deck keeps gmin stepping, because source
   stepping moved its code-0 delay by 12 ps at 1.26 V and with it the chosen codes.

   No printed figure moved at any of the nine runs (commit 669efd8, ``benches/ctrl.py --corner C
   --vtile V`` by hand on one core): period_min_ns, period_max_ns, glitches and mux_peak_v are the
   same before and after, and ss_hot at 1.26 V still counts 4 glitches. CPU-minutes per run,
   before and after:

   ========  ===========  ===========  ===========
   Corner    0.9 V        1.2 V        1.26 V
   ========  ===========  ===========  ===========
   tt        4.5 → 3.9    0.9 → 0.8    2.4 → 2.0
   ss_hot    4.8 → 3.9    1.1 → 1.0    2.9 → 2.2
   ff_cold   3.8 → 3.6    0.8 → 0.9    2.1 → 2.1
   ========  ===========  ===========  ===========

   A larger step limit was tried and left out: against 20 ps, 25 ps moved single q edges by up to
   3 ps and 40 ps by up to 10 ps on the n = 32 deck at ss_hot and 0.9 V, against a 6 ps glitch
   tolerance. reltol 4e-3 with vntol 1e-4 saved 5% of the iterations and was left out too.

Closing the loop on transistors
-------------------------------

Operating point of the whole IP
   ngspice found no operating point for the DLL on transistors. With the reference stopped the
   bias's switched-capacitor node (vsrc) touches only capacitors, so the gm device carries nothing
   and the bias rests on its start-up trickle (vbn 0.69 V against 1.06 V running), and the whole
   IP's operating point failed from there. The benches now hold the bias's quasi-static nodes at the
   values of a bias-only run, and vctl at vpre, during the operating point (``.ic`` without
   ``uic``, ``spice.start_lines``). The ``start`` deck (``benches/start.py``) converges at tt,
   ss_hot and ff_cold by gmin stepping, and the line sits within 2 ps of its final delay by 1.4 ns
   at tt and ss_hot. The loop releases its preset on the divider's first regular edge, 6.7 to 6.9
   ns into the run.

Divider latches at the operating point
   With the clock stopped every holding latch of cml_div8 lands on its symmetric point. Holding
   one side of the first stage worked at ss_hot and ff_cold but sent the whole IP to NaN at tt, as
   did holding all three stages, and ``.nodeset`` is dropped by the gmin stepping that the IP
   needs. The latches start symmetric and take a state within 1 ns, and clk_logic settles to 8 ns
   from 6.69 to 6.89 ns (``start`` deck at the three corners), after an early runt edge at tt and
   ff_cold.

Divider tails starved at slow-cold
   At ss, -40 C and 1.71 V the clock followers and clock pair left VDDA - 2 VBE for the latch
   tails, 55 mV with 143 mV of swing (``cml_div8.sp`` at -40 C). Each follower output is now pulled
   back up by 3/10 of its drop through a 70/30 kOhm rhigh divider with 35 fF across it, so the clock
   pair runs about 0.25 V forward on its collector-base junction. The tails sit at 261 to 290 mV
   with 371 mV of swing there, the divider divides at every corner from -40 to 125 C, and it draws
   1.00 mW at tt.

Divider output gates with the bias dead
   With vbn at zero the output followers floated to 1.74 V on the comparator's lv gates at ff and
   125 C (``div8_stress.sp``). A 65 kOhm rhigh bleed on each follower output holds them at 1.26 V.

Reference driver shorted by its own name
   ``decks.driven_clock`` named its resistor's node NAME_in, so a driver called ref with output
   ref_in tied the source resistor straight onto its own last inverter's output, a latch fighting
   the 200 Ohm source. Every bench that drove ref_in this way (``loop``, ``model``, the bias-only
   run) saw that reference. The resistor node is now NAME_drive.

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

Closed loop at tt after the corner repairs
   With every block of this round in place, the loop from the operating point at code 156
   limit-cycled at about plus and minus 30 ps with a 25 ns period (design runs of the loop deck at
   tt, 86 ns each). Swapping blocks back one at a time showed the cause in the PFD and pump: with
   the first-cut PFD and pump and every other new block the loop settles, and the ``loop`` bench run
   by hand at tt (code 154 from the model's search, 4.0002 ns on the transistor controller) held 56
   cycles, with
   a static error of -8.1 ps at the CML taps and -17.1 ps at the PFD inputs, a worst interval of
   9.5 ps, 23.9 mW, and a closed-loop period of 4.0625 ns (65 taps). The converters' delay in the
   closed loop moves the sampling point against the ideal phase sources of the controller run, so
   the loop now takes the middle of the run of codes that the model gives the searched period. In
   the CI run that gave code 151 at tt and 266 at ff_cold, and closed-loop periods of 4.0000 and
   4.0002 ns.

Line bench on a slow line
   The ``line`` bench followed every fourth tap with a 0.6 ns step limit and took arrivals after the
   phase had ended, while vctl was already moving. With the swing_tap fault the edges then died at
   P13 (tt) and P14 (ss_hot) at the bottom of the control and the bench stopped. It now follows
   every tap with a step limit of half a period, counts only wavefronts that reach P16 before the
   phase ends, and widens its window a period at a time from 4 to 12 until two arrive, checking the
   settling over the window it used. On a patched copy the fault now gives a preset of 1.472 ns at
   tt and 1.474 ns at ss_hot (1.557 ns at ff_cold with the previous V-to-I), against the row's
   1.2 ns.

Held-down phase too short for the larger C_F
   With C_F at 2.30 pF at ss_hot the ``line`` bench stopped with vctl still moving 4.4 mV between
   128 and 131 ns, because the held-down pump's current fades as vctl nears ground (24 mV at 124 ns,
   8 mV at 128 ns). The held-down phase now runs to 140 ns, and the bench by hand at ss_hot gives
   1.3711 ns with vctl settled, as the CI run of 580735f did.

Integration accuracy of the loop
   The tt loop deck of the clean-clone CI run of commit 3080297 was run again with reltol 5e-4
   (against 2e-3) and a 5 ps step limit (against 10 ps), and measured with ``loop.analyse``. The
   static phase error moved from 7.751 to 8.068 ps and the worst interval from 7.078 to 7.191 ps,
   lock stayed at 60 cycles, the period at 4.0000 ns and the power at 23.94 mW. Both moves are
   under 1 ps, so the bench keeps its tolerances.

No operating point at ss_hot for some codes
   The whole IP found no operating point at ss_hot with code 61 (the 250 MHz code there) or code 0
   in the replica, and found one with codes 200 and 264 (loop deck's first 20 ps, by hand). The
   loop bench now starts the code at the logic's reset code 264 and writes the searched code at
   1 ns, long before the release, as the logic does through its register port.

Droop begun after its period's replica edge
   The droop started at a fixed 80 ns. In the ss_hot loop run that was 0.4 ns before a rising edge
   of Q, after that period's replica edge had already arrived, so droop_first_ps was 0.15 and the
   whole stretch (311 ps) fell into the next period, which then counted as a later period 124 ps
   from the static period at 1.1 V (droop_later_ps 123.76, loop bench by hand at ss_hot). A kit
   flop that began the droop on the first rising edge of tile_clk after 80 ns left the whole IP
   without an operating point, so it was taken out again. The droop still starts at a fixed 80 ns,
   and its alignment with the period at ss_hot stays open.

Preset too good to show acquisition
   With the wider cell load and the vpre source at 21u, the loop bench by hand finds the first error
   after the release at -6.4 ps at ss_hot and +12.4 ps at ff_cold, inside the 15 ps lock window, so
   it stops there without a figure (at ff_cold the first-cut line's preset gave an acquisition and
   64 held cycles in the CI run of 595f167). The rule that the first error lie outside the window
   keeps a dead pump at a good preset from counting as lock, and the preset is not made worse to
   meet it, so those corners stay open until the run can start from a phase error that the IP's
   own preset does not remove. At tt the same run gives 64 held cycles, spe_ps 0.170,
   interval_err_ps 3.808, droop 249.96 and 0.41 ps and 24.095 mW, with code 168 written over the
   reset code, because the whole IP found no operating point with code 168 from time zero.

Loop not first order on transistors
   A 100 ps reference phase step leaves a tail that is nothing like (1 - beta)^k. At tt the error
   is 9 ps in the first cycle, back to zero in the next, then rises to 9.6 ps after nine cycles and
   decays by about 0.83 a cycle. At ff_cold it peaks at 11 ps and undershoots by 2.7 ps (loop bench
   by hand, HEAD circuits). The line sweep's control steps show why: the line's delay follows a
   vctl step only after three to five reference cycles, and at ff_cold it overshoots by 30% (V-to-I
   and swing replica loop, the second pole of R-9). A first-order fit of the tail gave a beta of
   0.70 at ss_hot. The model now carries the line's step response measured in the same bench, and
   the loop bench compares the per-cycle decay after each tail's peak. Offline, with the tt and
   ff_cold tails above, that put model and transistors within 6 and 7%. In the loop bench run by
   hand at tt on the final blocks the transistors' tail decays by 0.807 a cycle and the model's by
   0.839, so model_err_pct is 16.2, with an rms difference of 5.35 ps over the lock transient and
   3.57 ps over the step. The first cycle after the step carries 9.7 ps that the model leaves out,
   and the bench prints it apart. It was first put down to the pump's pulse on the tail bias, but
   ``pump_kick.sp`` gives only 0.60, 0.24 and 0.90 ps of kick at tt, ss_hot and ff_cold, and the
   line alone, with vctl and vbn held by sources, gives 13.6 ps at tt and 17.2 ps at ff_cold in the
   cycle after a 100 ps reference step, so it belongs to the line.

Model tail faster after the gain correction
   With the PFD gain from time-weighted means (1.19 of Icp at tt against 0.88), C_F at 2.10 pF and
   the faster swing loop, the loop bench by hand at tt gives a transistor tail decaying by 0.8365 a
   cycle (beta 0.1635) and a model tail giving beta 0.2093, so model_err_pct is 28.03 against 16.18
   before. The model's settled beta is 0.1041; its tail runs faster than that because the line's
   step response now rises within five cycles. The first cycle after the step carries 14.3 ps on
   transistors, which the model leaves out (the line's own, see above).

Start error from a charge at the release
   With the IP's preset landing within 15 ps of T at ss_hot and ff_cold, the loop bench showed no
   acquisition there. The IP and its preset stay as they are, and a bench current source now puts
   the charge of a start error on the filter at 32 ns, after the logic has released the preset at
   every corner. Sized from the bench's own line sweep for -150 ps at ss_hot, the charge peaked at
   only -99.8 ps, because the pump takes back about a third of it while the line follows late, so
   it is sized for -180 ps there. The loop bench by hand (benches of a3c7ced) then started from
   +164.9, -119.9 and +150.0 ps at tt, ss_hot and ff_cold. The line sweep needed levels at 0.3 and
   1.05 V to reach the 1.15 ns and 0.82 ns lines of those starts.

Release on the third or the fourth divider edge
   The logic leaves reset on the second clk_logic edge after its reset and lets the preset go two
   edges later. At tt and ff_cold the divider gives a start-up pulse at 1.8 ns that the logic takes
   as an edge, so the preset falls at 23.1 ns, and at ss_hot, without that pulse, at 31.3 ns. The
   start charge therefore comes at 32 ns, after both, and the bench fails if the preset falls later.

Operating point with the logic's bridges
   With the d_cosim instance and its bridges in the deck, every stepping method failed to find the
   whole IP's transient operating point at ss_hot under the default gmin of 1e-12 S, and 1e-11 S
   converged. At tt the same change made it fail, so the bench tries 1e-12, 1e-11 and 1e-10 S in
   turn (in the runs above tt and ff_cold converged at the first and ss_hot at the second).

Lock, launch and the phase step with the logic in the loop
   The logic raises run about 75 ns after the lock detector's flags clear (two synchroniser cycles,
   four clean samples and the drain), at 127 ns at every corner in the runs above, and tile_en
   40 ns later, when the output's activity has come through clk_pre. The 100 ps reference step makes
   the lock detector flag one cycle, so a step before the logic's lock would restart its count; it
   now comes at 140 ns, after the relaunch, and the power window (8 ns) and the droop follow
   tile_en. The run is 204 ns long and took 47 to 56 CPU-minutes a corner with three corners at
   once on this machine, against 30 (open item loop_cpu).

Pump idle after the release
   At tt the error sat at -16 to -22 ps for nine reference cycles after the preset fell at
   23.1 ns, before the pump acted at all. The preset switch's own charge was the cause ('Charge at
   the preset release').

Two runs in place of one closed loop
   The 204 ns run of the whole IP through the logic's launch, the phase step and the droop took
   53.0, 51.2 and 62.3 CPU-minutes at tt, ss_hot and ff_cold in the clean-clone CI run of 6e74903,
   over the 30 that the specification allows a corner, and the three loop corners ended that run
   18 minutes after every other bench. The loop bench now takes the specification's two-run form.
   The settling run is the DLL on transistors under the controller's samplers and mux, with the
   logic through d_cosim, from the preset and the start charge through lock to the phase step at
   100 ns (140 ns at ss_hot), at the dll bench's 20 ps step limit; the controller is idle there,
   as it is in the IP until the logic raises run, so its oscillator is not simulated at all. The
   lock run is the whole IP on transistors alone for 44 ns, its controls from kit flops on a bench
   clock, started from the line sweep's lock point moved by -10 ps along the measured slope; it
   must stay in the lock window, correct with the right sign and count 64 taps, and it gives the
   period, the droop and the power. At tt by hand (a 50 ns lock run, before the droop moved to
   27 ns): lock_cycles 40, spe_ps 0.999, the worst interval 1.838 ps in the settling run and 3.793 ps
   in the lock run, period 4.0008 ns, droop 312.24 and 0.81 ps, 24.078 mW and model_err_pct 26.31,
   in 39.7 CPU-minutes with the block runs still one after another; the settling run took 10.1 and
   the lock run 9.5 minutes of wall time.

Settling run at ss_hot
   At ss_hot the settling run at a 20 ps step limit stopped with a timestep too small at 163.8 ns,
   in the preamplifier of P1's converter, so ss_hot runs at 10 ps (17.5 CPU-minutes for 168 ns),
   and a corner that stops that way at 20 ps runs again at 10 ps. At 10 ps it held 81 cycles before
   the step, with a static error of +11.374 ps and a worst interval of 12.222 ps (settling run by
   hand, benches of this change).

Lock run started from the line sweep
   The first lock runs started from the line sweep's 1 ns point moved by -10 ps. At ss_hot, where
   the loop settles at +11 ps, the error then had 21 ps to go, from -9.9 ps to +10.5 ps by the power
   window, and the line's drift put one static period 7.2 ps off the tap grid, against a 6 ps
   tolerance. The lock run now starts from the settling run's settled control moved by -8 ps along
   the measured slope, and its correction is judged against the settled error, so it follows the
   settling run instead of running beside it.

Intervals with the controller switching
   In that tt run the worst single interval was 1.838 ps in the settling run, with the controller
   idle, and 3.793 ps in the lock run's power window, where the samplers and the mux switch on the
   phases (the 204 ns run of 6e74903 gave 3.778 ps after its launch). So interval_err_ps takes the
   worse of the two runs' windows, and the bench prints which.

Model agreement in the settling run
   At tt the beta fitted to the settling run's step tail is 0.0884, so model_err_pct is 26.31%
   against the blocks' 0.1117, where the 204 ns run of 6e74903 fitted 0.0969 (15.28%) and the same
   deck rerun with a 20 ps step limit 0.0948 (17.74%). Before the step at 100 ns the error is still
   falling by about 0.013 ps a ns (1.16 ps at 88 ns, 1.00 ps at 100 ns), and the tail ends at
   0.0 ps instead of that base, which the fit reads as a slower loop. The slow mode is the line's
   late response to its control (open item line_response).

Step limit and the droop
   The 204 ns deck of that CI run at tt, rerun with a 20 ps step limit instead of 10 ps, took
   19.8 CPU-minutes against about 38 and gave the same lock count, period and power, spe_ps 0.126
   against 0.661 and intervals 3.841 against 3.778 ps, but droop_first 312.97 against 250.14 ps
   and droop_later 63.17 against 0.45 ps: one tap in each, because the first period of the droop
   hangs on where one sampler decides. The lock run, which carries the droop, therefore keeps the
   10 ps limit, and only the settling run takes 20 ps, as the dll bench does.

Line bench from its operating point
   The line bench started with uic and needed 72 ns of preset, most of it the bias block's
   restart. It now starts from the operating point with the bias block held at a bias-only run's
   state; the preset ends at 30 ns, the held-up phase at 62 ns and the run at 98 ns. At tt by hand
   the ends of the range are unchanged to 0.1 ps (0.5964 and 1.3265 ns) and the bench takes 5.5
   CPU-minutes against 7.1. The preset delay is 0.9799 ns against 0.9924 ns, because the uic run's
   bias had come back only to a vpre of 0.614 V by then, where the settled bias, from which the
   loop and dll benches also start, gives 0.619 V.

Block runs side by side
   The model and loop benches ran the six line sweep levels in one ngspice run and then the line
   steps, the pump and the filter in turn, beside the controller runs. The levels now run three
   at a time, each from its own operating point, the steps, pump and filter at once, the replica
   sweep beside the code-0 controller run, and the jitter estimate's controller decks beside its
   line decks. The CPU is the same; at ss_hot by hand the line sweep took 1.3 minutes of wall time
   against 5.0 in the CI run of 6e74903.

Shorter settling runs
   The settling run's start charge is now sized for a start of 100 to 120 ps (+105 ps asked at tt
   and ff_cold and -150 ps at ss_hot gave +118.1, +108.6 and -115.8 ps). The bench also checks that
   the reference phase step comes within 1 ps of the settled error. It estimates the settled value
   from the means of three 10-cycle windows before the step, as the limit of a geometric settle or,
   where the means do not shrink that way, as the mean farthest from the last one. The steps passed
   with 0.072, 0.085 and 0.207 ps to spare at tt, ss_hot and ff_cold.

   Earlier steps passed that check too, but they moved the static error, because the line's slow
   mode still moves it by about 0.01 ps a ns. At tt a step at 80 ns gave spe_ps 0.817 against
   0.645, and at ss_hot a step at 115 ns gave 1.313 against 0.951, so the steps stay at 100 and
   140 ns. At ss_hot with the step at 115 ns, a 20 ps step limit gave spe_ps 0.851 against 1.313 at
   10 ps, and the lock run from its settled control gave droop_later_ps 92.93 against 84.06, so
   ss_hot keeps 10 ps. Fitting 20 cycles after the step instead of 25 moved model_err_pct at tt from
   47.15 to 52.40, and at 15 cycles the ss_hot tail no longer decays enough to fit, so the window
   stays at 25 cycles. The lock run stays at 44 ns, because its length is set by five static
   periods before the droop and three periods after it.

   With the smaller start errors only lock_cycles moved, because it counts from a shorter
   acquisition: 48, 80 and 50 against 45, 76 and 47 at tt, ss_hot and ff_cold. spe_ps went from
   0.645, 0.951 and 4.887 ps to 0.641, 0.925 and 4.887 ps, interval_err_ps by 0.001 ps, droop_later_ps
   at ss_hot from 83.37 to 83.32 ps, and model_err_pct from 47.16, 61.06 and 39.04% to 47.15, 61.54
   and 39.19%. period_ns, droop_first_ps and power_mw did not move. The settling and lock runs together cost 9.6, 13.5 and
   11.8 CPU-minutes at tt, ss_hot and ff_cold (10.2 and 14.1 at tt and ss_hot before), and the
   bench's own controller runs add 2.7 a corner. These are runs by hand on two cores, on the
   circuits before the new P0 dummy: commits cb5170c (tt, ff_cold) and ae3f3a9 (ss_hot) against
   4995182's schedule, whose runs gave the CI figures of c8e38cb exactly.

Measurements
------------

Runs shared between benches
   A store of block runs keyed by the deck served one bench's ngspice runs to another and to a
   fault's rerun. Its key read a ``$`` comment's last word as a subcircuit name, so a patched C_F
   with a comment beside it hashed equal to the clean one and the fault's rerun took the clean run.
   The store is gone, and every bench makes every run it reads.

Lock counted before the release
   The lock count started at time zero and counted list entries, so a preset already inside 15 ps
   with a dead pump counted as lock and a missing P16 edge did not end the count. In a tt loop run
   at code 155 the error passed 10.4 ps at 44.4 ns while the preset was still held. The count now
   starts when the preset falls. The first error after that must lie outside the window, and the
   first correction must move the error toward zero. Every reference cycle without a P0 and P16
   pair restarts the count.

Correction sign taken from the preset's drift
   A first sign rule took any 1.5 ps move after the release as the direction of the correction. In
   the same run the error rose from 45.5 to 53.0 ps after the release, because the flopped preset
   falls on the next clk_logic edge and the line was still drifting, so the bench stopped. The count
   now starts at the measured fall of the preset, and moves under half the window are not taken as
   the direction of the correction.

Phase intervals judged on their means
   The interval error averaged each interval over the window before taking the worst, and skipped
   cycles whose chain broke. In the same run the wrap interval was 6.40 ps long in one cycle while
   the worst mean over ten cycles was 2.15 ps. interval_err_ps is now the worst single interval,
   and a missing edge fails the bench.

Glitches judged against their own mean
   The ``ctrl`` bench compared each period with the mean of the periods it judged, so a doubled or
   halved period moved the reference with it. Each period is now compared with an expectation from
   the replica-alone delay at that tile supply through n = ceil((D_o + D_s)/tau) + 6.

ctrl bench time points
   Every corner of a PWL source is a breakpoint, and ngspice restarts after each one with a tenth of
   the step, so sixteen trapezoid phases put 64 breakpoints in every nanosecond. The code-0 deck of
   the ``ctrl`` bench at ss_hot took 1776 time points and 31.6 s of transient for 12.3 ns. The
   bench's phases are now sines through the same 200 Ohm and two kit inverters, which took 678
   points and 16.4 s. Against a 4 ps step reference the mean period moved from 2937.50 to 2937.43 ps
   and single periods by at most 1.4 ps.

Replica basis in one transient
   The replica runs from rest (twelve basis jobs with 8 ns windows, a toggled run and a 20 ns
   top-code run) cost 3.5 to 4.5 CPU-minutes of the ``ctrl`` bench, most of it in twelve operating
   points. The basis is now one transient that steps the code and tile supply between windows with
   a 100 ps step limit, 12 to 21 s. Those figures only choose codes, the staircase and stop times.
   The weights are scaled so that they add up to the top code's own delay, and at tt the n = 24, 32
   and 40 codes are 58, 137 and 229. A ctrl run now takes 2.8 to 5.1 CPU-minutes, about 36 for the
   nine runs of CI against about 117 before.

Replica delay taken in the loop
   The replica-alone expectation was toggled at a guessed half period, which at 0.9 V was slower
   than the loop, so at tt (n = 40) and ff_cold (n = 32) it asked for one tap more than the circuit
   makes and counted 2 glitches. The ``ctrl`` bench now takes each half period's replica delay from
   q to rs in the judged run and adds that run's mean pulse and output delays. Each period is judged
   against its own two halves, which also follows the tile staircase step by step, and tt and
   ff_cold show no glitch at any tile supply.

Logic
-----

Figures from the ``logic`` bench (cocotb on Icarus against ``model.params.typical()``).

Search steps aligned with the model
   The first cut of clockgen_search kept the largest code whose count still reached the target and
   stopped there, while model.search goes on to measure the next code and keeps the nearer of the
   two, so the RTL would have diverged from the model on the last trial of every search. A final
   stage now measures the next code and compares twice the target with the sum of the two counts.
   The logic bench shows the same 11 trials as the model for 4 ns, with code 218 and count 512.

Reset release and time zero in the logic bench
   The first bench run failed four cases. The plant read the outputs at time zero, before the reset
   had taken effect, and it wrote registers right after rst_n rose, while clockgen_reset releases
   the logic two edges later. The plant now starts rst_n high, lowers it at 1 ns, checks the
   outputs before the first clock edge, and waits out the release.

Watchdog hold after a relaunch not exercised
   The idle rule is held off after every relaunch until the first clk_pre edge, with a retry after
   twice the threshold. Under the model's typical parameters the first clk_pre edge comes within
   about 5 cycles even at the top code and 0.9 V (8.1 ns period), so a build without the hold-off
   passes every case of the logic bench. A case for it needs a model corner whose first edge comes
   later than the threshold.

Logic in the closed loop through d_cosim
   ``benches/cosim.py`` compiles ``rtl/*.sv`` under the bench wrapper ``benches/cosim_top.sv`` with
   Icarus and gives the netlist lines of one d_cosim instance. It reads clk_logic, slow, fast and
   clk_pre through kit buffers and drives preset, pfd_en, run, relaunch, tile_en and code0 to code8
   through kit cells, and the wrapper writes the code register and then the control register after
   reset. In a design run of the closed loop at tt (code 155, 300 ns, circuits of 19:37 on the day
   of this change) preset fell at 71.1 ns, run rose at 231.1 ns, relaunch ran from 239.1 to
   247.1 ns and tile_en rose at 271.1 ns, with slow and fast low from 1.9 ns on and -6.9 ps at the
   CML taps before the launch. That is 30 clk_logic edges from the reset release to run: 2 of reset
   synchroniser, 8 of preset and 20 to lock and launch. The loop run then grows from 128 to about
   360 ns, about 30 CPU-minutes more a corner. The sequence register's shortest settings (2 and 4)
   then took the run to 204 ns, and the loop and dll benches now take every control from the logic.

Bridge delays in ngspice 45
   The first hand deck gave rise_delay and fall_delay to the dac_bridge, which ngspice 45 ignores
   there with a "MIF: unrecognized parameter" warning, and d_cosim's own ``delay`` of 1 ns set the
   output delay, so preset fell 1.0 ns after its clock edge. The instance now sets ``delay`` to
   200 ps, the clock to Q of sg13g2_dfrbp_1 at light load, and the dac_bridge keeps only its 30 ps
   ramps.

Logic outputs at zero in the operating point
   d_cosim gives zero on every output at the operating point, and a power-on reset from an initial
   block in the wrapper changed nothing. The tt run above therefore started with code 0 and preset
   low, and the whole IP finds no operating point at ss_hot with code 0. The outputs whose reset
   value is one (preset, code3, code8) now leave the wrapper inverted and pass a kit inverter, so
   the operating point sees preset high and the reset code 0x108, and the closed loop at ss_hot
   converged by dynamic gmin stepping.

trtol with XSPICE devices
   Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit. ``cosim.keep_trtol`` sets
   xtrtol so that a deck keeps its own trtol. Over the first 40 ns of the tt loop deck the two
   settings gave the same 4507 points and phase errors within 0.26 ps.

Logic-driven start at ss_hot
   At ss_hot with code 61 the divider gives no runt edge, so the sequence ran one clk_logic edge
   later than at tt: preset fell at 79.3 ns, run rose at 239.3 ns, relaunch ran from 247.3 to
   255.3 ns and tile_en rose at 279.3 ns. The output ran at 3.249 ns (52 taps), because code 61 was
   the 250 MHz code of a replica that had been shortened since; that replica change is not kept.

Watchdog at long periods
   The watchdog saw activity only on rising edges of clk_pre. With the ss_hot fit the top code at
   0.9 V runs at 14.625 ns, so clk_pre has a 58.5 ns period against the 48 ns threshold, and the
   logic bench relaunched a running output. A second toggle on the falling edge halves the quiet
   time, and the worst restore there is now 63.1 ns (``logic`` bench by hand, case
   lost_pulse_ss_hot_low_supply).

Search ended beside the nearest code
   Neighbouring codes often share a count, so comparing a code only with the next one left 207 of
   542 typical targets farther from the target than the best code. The search now walks up to the
   first count not above the target and keeps the nearer of the two, and at typical every target
   ends at a best code (``tests/test_search.py``). A window that the watchdog disturbed is measured
   again, and a 16-cycle acknowledge limit spoiled every window at the ss_hot top code (133 ns to
   close), so it is now 32 cycles.

Stale window after an abort
   clk_pre stops with run, so an abort in the middle of a window left clk_pre's copy of the window
   high. The search now clears that copy while idle and in each trial's stop step (case
   abort_mid_window).

Logic bench run time
   The logic bench took 3 minutes 9 seconds alone on an idle core and ran into its 5-minute
   time-out in a loaded CI run. A profile showed that almost all of it was Python in cocotb and
   little was Icarus. Its 1003 us of simulated time are 125k clk_logic cycles, and the plant woke
   Python about 3.5 million times. Each of the 383k Q edges waited on a timer, relaunch and run
   together, clk_logic was a Python clock, the DLL model stepped eight times a cycle long after
   lock, and the search and code watchers polled every falling edge.

   The plant now wakes only where something changes. Q is planned up to its next edge that moves
   clk_pre, which is all the RTL sees, and each edge is still recorded at its own time. Where a
   case or an open clock_buf can see Q, it is stepped one edge at a time. The DLL model sleeps once
   a step leaves its state unchanged, the watchers and long waits wake on changes of their
   signals, and clk_logic is driven by the simulator. With the same seed every trial, count, edge
   count, restore time and simulated time per case came out identical between the two plants.
   Pinned to one shared core the bench went from 2 min 17.5 s and 68.7 s of CPU (commit 4995182)
   to 10.8 s and 5.4 s of CPU (commit 54b2043), both ``taskset -c 2 benches/logic.py``.

Lock samples from before the release
   The closed DLL started from 0.8 and 1.2 ns presets drove the pump the right way on its first
   comparison at every corner, but the sequencer preset the line again 32 ns after every release.
   The lock detector's flags reach the sequencer through a two-flop synchroniser, so the first two
   samples it counted after raising pfd_en were taken before the PFD was enabled and still showed
   the preset line. With the samples at 8 and 16 ns that made four flagged samples in a row, while
   the flag had fallen by 21.2 ns in every run. The sequencer now delays pfd_en by the
   synchroniser's depth before it counts, so a second preset needs the flag high at 8, 16, 24 and
   32 ns after the release. The logic bench's new case ``acquire_from_preset_end`` holds the flag
   for 21.2 ns. On the old RTL it failed with a second preset 4 cycles after the release, and on
   the new one lock comes 8 cycles after it (commit d8e78dc, ``benches/logic.py``). With clean
   flags, lock and the launch now come two cycles later: in ``benches/cosim.py`` at tt, run rose
   at 108.4 ns instead of 92.4 ns, 10 clk_logic edges after pfd_en instead of 8.

Model bench
-----------

Figures from ``benches/model_fit.py`` (the ``model`` bench) at the corner named.

Line sweep has no operating point
   ngspice found no operating point for the line, converters and V-to-I deck of the model bench
   (the swing replica failed in every method), so the sweep starts from zero with uic and takes vbn
   from the bias-only run. vpl slews down from the rail for about 30 ns at tt, so the first control
   level is held 36 ns.

Swing loop rings after a control step
   After a 0.15 V step of vctl the line delay overshot and moved by 1 to 1.5% for about 10 ns (tt
   and ff_cold, with 12 ns levels). Levels are now 16 ns long, and the three levels that the K_line
   fit uses must have settled to 0.4%. The line sweep is most of the bench's 7.6 CPU-minutes at tt.

Loop bandwidth above its window
   The model bench gives K_line 1.61 ns/V at vctl 0.564 V, Icp 139 uA held but 237 uA from PFD
   and pump pulses (PFD gain 1.71), and C_F 1.675 pF, so beta is 0.228 and bw_mhz 41.2 at tt. At
   ff_cold bw_mhz is 32.9 (PFD gain 1.40, Gm 303 uA/V per tail). Beta is about twice the 0.118 it
   was sized for, because of the PFD gain and a V-to-I gain of 300 to 320 uA/V against 268. These
   runs were made with the redesigned PFD and pump that the loop did not keep (see Closing the
   loop on transistors).

PFD charge from a mean of samples
   The pump deck's currents were averaged as a plain mean of ngspice's time points, which crowd
   into the PFD pulses, so the charge a cycle was weighted toward the pulses. Re-reading the pump
   runs of the clean-clone CI run of 595f167 with a time-weighted mean gives a PFD gain of 1.191,
   1.235 and 0.789 of Icp at tt, ff_cold and ss_hot, against 0.878, 0.932 and 0.245 before, and an
   ss_hot offset of -7.07 fC a cycle. Every window mean of the benches is now time-weighted
   (``measure.time_mean``). The model bench at tt by hand then gives beta 0.1347 and bw_mhz 23.032,
   against 0.0995 and 16.684.

Bandwidth centred with a larger C_F
   With the time-weighted means and the wider cell load, the model bench by hand gave bw_mhz
   18.152 at tt and 24.658 at ff_cold on an UP-equalised pump that was later set back. The
   first-cut pump's PFD gain is 1.19 and 1.23 of Icp there against 0.98 and 1.04, which scales
   those to about 22 and 29 MHz (an estimate, not a run). C_F went from
   33u x 33u to 37u x 37u, and the model bench by hand now gives C_F 2.096, 2.303 and 1.889 pF and
   bw_mhz 17.501, 9.506 and 23.139 at tt, ss_hot and ff_cold. The planted model_filter_cap patch
   was remade on the new capacitor; a patched copy gives 36.393 MHz at tt.

Line cannot reach 1 ns at ss_hot
   The sweep at ss_hot gave 1.475, 1.335, 1.160 and 1.017 ns at vctl 0.45, 0.6, 0.75 and 0.9 V,
   so no control in the sweep's range locks the line and the bench fails there. A fifth level at
   1.05 V gives 942.8 ps (model bench by hand at ss_hot), and the line locks at vctl 0.927 V.
   There K_line is only 0.65 ns/V, the V-to-I's Gm 201 uA/V, and the pump gives 143 uA up against
   173 uA down, so beta is 0.068 and bw_mhz 11.2, under the row's 15 MHz.

Replica sweep shorter than the replica at ss_hot
   The replica sweep held Q high for 4.1 ns, and at ss_hot the top codes' delay is longer, so
   their falling edge was measured against the wrong rise and the bench stopped. Q is now held
   high for 6 ns.

Search two taps off at ss_hot
   The replica table takes the coarse taps and the load bank as separable and moves the
   replica-alone delays onto the controller by the code-0 offset. At ss_hot the model's search gave
   code 57 for 4 ns, and the transistor controller ran it at 3.875 ns (search_err_ps 125.03, model
   bench by hand). Measuring the whole load bank at the searched coarse tap and the next did not
   move the code. The replica in the controller runs shorter than alone by more at long codes, so
   the bench now runs the controller at the first searched code as well and fits a scale with the
   offset. The search then gives code 61, which the controller runs at 4.0001 ns (search_err_ps
   0.08 at ss_hot, model bench by hand), and the loop bench confirms that code at its first try.

Fine steps of two taps at ss_hot
   With the circuits of 595f167 the model bench at ss_hot (by hand, after the time-weighted means)
   searches code 76, which the model gives 3.9375 ns and the transistor controller runs at 4.1250 ns
   (search_err_ps 124.99, as in the CI run). The loop bench at the same corner found code 80 at
   4.0000 ns and code 81 at 4.1250 ns on transistors, so one load-bank step moves the period by two
   taps at coarse 5, and coarse 4 with the bank at 12 runs longer than coarse 5 with it empty. A
   search of any kind can land two taps off on such a bank, so the fix belongs in the replica's
   load bank, whose step at ss_hot must stay under a tap (replica_monotonic).

Model a tap short at code 0
   With a 5 ps sampler aperture the model gave 2.3125 ns at code 0 against 2.3751 ns on the
   transistor controller at tt, and the searched code ran 125 ps long, because a phase due 27 ps
   after tp already counted as risen. The bench now fits the aperture from the controller's half
   periods at code 0 (32.3 ps at tt, the 25 ps default at ff_cold).

Half periods are not whole taps
   D_o is 209 ps after Q rises and 163 ps after it falls (code-0 controller run, tt), so the high
   and low times are 1145.8 and 1229.3 ps although the period is 38 taps. The aperture fit compares
   the grid spacing (the half period plus the D_o difference) with ceil((D_s + D_o)/tau) + L.

Kick transient stalls
   The jitter kick deck stopped with "timestep too small" in the next cell's npn at a PWL edge of
   the CML drive whenever the cell's output was kicked. Pulse sources for the CML drive and a 2 ps
   flat top on each kick fixed it.

No noise bias point for the clock buffer
   A DC sweep of clock_buf's input never crossed mid-rail, because its enable flop has no state at
   DC (a ``.nodeset`` on en_q did not hold). The buffer was left out of jitter_ps, which then came
   from the line cell and converter only (0.825 ps at tt, 0.867 ps at ff_cold). The estimate now
   holds each node at its transient crossing for ``.noise`` instead (next entry).

Jitter estimate on the real bias chain
   The kick and ``.noise`` decks held vtail and vpl with ideal sources, which left out the V-to-I,
   swing replica and bias noise that moves every tap together. On the real bias chain that noise is
   most of the total: the swing replica gives 37%, the V-to-I 21% and the 17 cell passes 30% of the
   variance at tt. The first kick windows reached back into each node's previous edge, so they now
   stop 0.4 ns before it unless the node floats. Taking the sampled sensitivity's transform as a
   train of impulses kept its power up to 100 GHz, where the hold currents rise, and tripled the
   cell's variance, so each sample is now held over its interval. 20 uA steps on the bias copy made
   the swing loop ring at ff_cold and broke the slope fit, so slow ramps are used, with the rest of
   the line's gates added as devices of their size. The estimate is 2.19, 1.59 and 2.41 ps at tt,
   ss_hot and ff_cold (a driver of ``benches/jitter.py`` by hand, schematic netlists).

Static error of the wrong sign
   The fit stored the pump offset as +K_line·Q/C_F, but a charge into vctl shortens the line, so
   the model's static error was mirrored (-17 ps at ss_hot against +11.0 ps on transistors). The
   sign is now negative, and the model bench at ss_hot shows +17.25 ps, P16 late
   (``build/model/ss_hot``, model bench by hand on the final model code).

First-order bandwidth understated the loop
   -ln(1 - beta)·f_ref/2π holds for a first-order loop, while the line follows a 20 mV control step
   three to ten reference cycles late. Taken from the closed loop's ``|H(e^jω)|`` with the measured
   step response, the bandwidth is 38.9, 15.9 and 49.1 MHz at tt, ss_hot and ff_cold (18.8, 10.0
   and 23.0 MHz first order), so tt and ff_cold now miss the row. With those responses 15 to 25 MHz
   needs beta of 0.065 to 0.087 at tt, 0.059 to 0.083 at ss_hot and 0.068 to 0.092 at ff_cold,
   against 0.112, 0.061 and 0.135 from the blocks.

Line from its operating point at ff_cold
   The line sweep now starts each control level from its own operating point, 10 ns a level,
   instead of one 36 ns start with uic. KLU ran the ff_cold operating point to NaN after about
   80 s, where Sparse finds it in 5 s with the same delays, so the line decks use Sparse.

Replica window too short at the top code
   The fixed 6 ns replica window left 0.36 ns after the top code's 5.64 ns at ss_hot, and nothing
   checked it. The window is now 1 ns plus 12 ps a code and each delay must end inside it. The fall
   delay also depends on how long Q was high before it (code 88 at tt: 955, 983 and 986 ps after
   1.9, 6 and 8 ns high), which the controller's own half period sets in the loop.

Cheaper block runs in the model and line benches
   The line bench's preset now ends at 20 ns instead of 30 and its run stops at 88 ns instead of
   108, because the held-down control at ss_hot moves 0.9 mV in the window that ends 34 ns after
   the switch (limit 2 mV). The held-up phase keeps 34 ns, because at ff_cold the line still
   shortens by 0.4 ps/ns at its end. Every delay moved by 0.7 ps or less: at tt, ff_cold and
   ss_hot the preset delay is 0.9819, 1.0080 and 0.9845 ns against 0.9813, 1.0075 and 0.9838, and
   the bench took 2.2, 2.8 and 2.3 CPU-minutes against 2.7, 3.5 and 3.2 (by hand, pinned to two
   cores, 4995182 against 83cd1af). With swing_tap applied the preset delay at tt is 1.5401 ns. A
   20 ps step limit moved the line by 3.4 to 5.9 ps, so it was not taken.

   In the model bench each sweep level runs 8 ns instead of 10, the code-0 controller run 10 ns
   instead of 12, the pump run 36 ns instead of 40, and the first line step comes at 10 ns
   instead of 14. The second replica sweep no longer repeats a code that the first one measured.
   bw_mhz is 40.865, 55.907 and 24.795 at tt, ff_cold and ss_hot against 40.919, 55.956 and
   24.889, jitter_ps 2.228, 2.540 and 1.698 against 2.231, 2.540 and 1.706, and search_err_ps is
   unchanged. The bench took 7.5, 11.1 and 8.4 CPU-minutes against 8.9, 11.4 and 8.1, within the
   spread between runs on a loaded machine. At ff_cold most of each sweep level is a 10 s
   operating point. The run at the searched code keeps 22 ns, because at ss_hot its periods still
   differ and a 15 ns run moved search_err_ps from 155.95 to 132.3 ps. An up step alone would
   save 39 to 52 CPU-seconds a corner but gives a bandwidth 0.5 to 1.6% lower, so both steps stay.

   Each line step is now held 17 ns instead of 24 and the model carries 12 cycles of the response
   instead of 20, so the step run stops at 44.2 ns instead of 58.2. The CI run of cf94ae2 showed
   the line within 1.4% of its settled change from cycle 8 on at every corner, and the settled
   change is now read on cycles 13 to 15. At ss_hot, the corner whose line follows slowest, the
   response reads 0.047 0.129 0.375 0.686 0.888 0.973 1.003 1.011 1.010 1.008 1.006 1.004, the
   slope 1.0698 ns/V against 1.0641, bw_mhz 24.831 against 24.795, and search_err_ps and
   jitter_ps are unchanged at 155.95 and 1.699 ps (design run of the model bench at ss_hot pinned
   to two idle cores, 6.6 CPU-minutes, against the CI run of cf94ae2, 7.7 CPU-minutes on two shared
   cores; build/cut/model_ss_hot.txt, not committed). The step run is one of the model's block
   runs that the loop bench repeats, so the cut acts nine times in a CI run (model and loop at
   three corners, and the model_filter_cap fault); tt and ff_cold were not rerun by hand.

Bias noise operating point found and lost
   The jitter estimate's bias noise run lost its operating point at tt when the lock control moved
   by 0.2 mV, with the same node sets. Retrying with a larger gmin cost 75 CPU-seconds in failed
   tries, so that deck now carries a 1 TOhm shunt on every node (``rshunt=1e12``, 1 pA a volt).
   It changed the noise spectra by less than 1e-6 at tt, ff_cold and ss_hot. It is the only
   figure run with a shunt, and it gives noise densities, not a DC result.

DLL bench
---------

DLL does not settle on transistors
   An early ``dll`` run at tt without mismatch held still from about 120 ns and gave an
   interval_err_ps of 9.07, a wrap interval of 71.5 ps and static errors of -10.0 ps at the CML
   nodes and -22.2 ps at the PFD inputs. With the redesigned PFD and pump both the nominal run and
   two mismatch samples limit-cycled at 30 to 50 ps with a period of about 25 ns and the bench
   failed its settle check. In those windows the line's CML intervals spread by 2.2 to 2.9 ps and
   the converters' delays by 2.9 to 3.8 ps, against shares of 0.5 and 1.1 ps. The bench costs 12.5
   to 12.7 CPU-minutes a run, a third of it the 48 ns bias restart that the operating-point start
   removes; it is not yet in the sign-off configuration.

Mismatch samples with no operating point
   In the clean-clone CI runs of 6e74903 and 8d1a6a9, dll samples 8 and 10 found no transient
   operating point at gmin 1e-12, 1e-11 or 1e-10 S. Every stepping method failed, the solution
   held NaN at the bias and V-to-I sources, and ngspice named a transistor of the divider's first
   latch as the trouble. With a 1 TOhm shunt
   on every node (``rshunt``, 1 pA a volt) both converged at 1e-12 S by dynamic gmin stepping, so
   that is the last of the tries that every closed-loop deck makes. In the CI run of 6689bc4 they
   gave 13.448 and 8.915 ps, and sample 8 is now the worst of the ten. In the CI run of c8e38cb,
   with the new tail unit, swing amplifier, pump dummy amplifier and edge_mux keepers, nine of the
   ten samples (all but sample 8) failed in the same way, with the line's nodes running away in the
   Newton iterations, and ngspice again named a transistor of the divider's first latch. On sample 1
   by hand, more DC iterations with 40 gmin and source steps (with and without the shunt), a 1 nS
   gmin, a nodeset of vtail, vpl and the V-to-I's source, and a nodeset of every divider latch all
   failed too, and so did sample 1 with the previous pump, edge_mux, swing replica, loop filter or
   PFD put back one at a time, or the previous cell, swing replica and V-to-I together. No single
   block makes the mismatch operating point fail, and the cause is not found yet.

Mismatch samples started from a shunted operating point
   Each latch of the CML divider that holds at time zero has three DC states. At the nominal
   corner Newton settles on the symmetric one. With mismatch it leaves that state and diverges,
   and the failing logs show NaN first on the r3_cmc thermal nodes of the rppd resistors, then on
   every node. In a clean-clone CI run of 4995182 all ten dll samples tried four gmin settings
   each and ran into the bench's 12-minute time-out.

   We now start each sample in two runs. The first is the figure deck with a shunt on every node,
   tried as 2 uS on Sparse, then 2 uS on KLU, then 10 uS on Sparse, and stopped after one 1 ps
   step, because a plain ``op`` ignores the bias's ``.ic`` lines. It converges with the divider
   at its symmetric point. The figure run then holds every node of the DLL at those voltages by
   ``.ic``, except the divider's, and sets no shunt. The divider finds its own state there, by
   dynamic gmin stepping in nine samples and by source stepping in one. Two kinds of node are not
   held, because KLU has no matrix element for them: VBIC thermal nodes with self-heating off, and
   nodes joined only by kit resistor terminals. The bench fails when the figure deck or its
   ``.spiceinit`` names gshunt or rshunt. The bias-only run is still needed, because without it
   the shunted run sees the bias in its start-up trickle state. Neither solver alone started
   every sample: sample 2 failed on KLU at 2 and 10 uS and converged on Sparse, sample 1 the
   other way round, and sample 4 needed 10 uS.

   Holding the divider as well kept its latches at the shunted symmetric point, and sample 8 then
   released the preset 5 ns early and failed its interval settling check. The release-to-window
   time went from 26 to 30 ns, because sample 2 started 45 ps fast and its error at the PFD inputs
   still moved 1.54 ps in the window. That moved sample 8 from 9.013 to 8.989 ps and sample 1
   from 5.772 to 5.698 ps. In the two-core CI run of cf94ae2, on the new P0 dummy's draws, samples 5
   and 8 still moved their control by 4.2 and 2.3 mV in the window, so it now begins 40 ns after the
   release, and with that they gave 11.291 and 9.340 ps in 3.6 and 3.9 CPU-minutes, by hand with that
   run's header and netlist. From a KLU start and from a Sparse start sample 8 gave 9.015 and
   9.013 ps, against 8.971 ps in the sign-off run of c8e38cb. Runs by hand of commit afe7462 with
   the sign-off header, seeds 1 to 10 at tt, on the circuits before the new P0 dummy, gave 5.698,
   16.170, 8.719, 7.545, 10.983, 8.338, 7.573, 8.989, 8.486 and 9.013 ps, in 3.5 to 4.7
   CPU-minutes a sample, and 10.6 for sample 4, which needed 10 uS and source stepping. A failed
   start try costs 25 to 60 s, so a sample with no operating point now fails in about 2
   CPU-minutes rather than at its time-out.

   Note that the kit draws mismatch per instance in netlist order. Any added or removed device
   reshuffles every later draw, so a sample's figure moves with unrelated edits, and sample N of
   two commits is a different die. The new P0 dummy added seven devices to the DLL, so the
   sign-off samples after it are not those listed here.

Corner crossings
----------------

``make crossings`` runs each block's design deck at ss devices and -40 C, ff devices and 125 C
with a 0.9 V tile, and each process corner with the other end of the passives
(``doc/crossings.rst``). Its first run on the circuits of c8e38cb failed 31 of 72 runs. Most repeat
what the sign-off corners already show (the bias's charge fraction, the PFD's overlap, the pump's
k, the converter's fall, clock_ff's one-shot), but some are new. At ss_cold the pump's start-up
device stays on with 60 uA, the filter's preset never pulls vctl to vpre, the replica and the
controller core decks find no operating point or stop, and the lock detector reads a 1.45 ns line
as fast. With bcs passives at ss (ss_bcs) and at ff_hot the converter's output never crosses
VDDL/2, which points at its rppd preamplifier loads. At ff_hot the pump's match reaches 5.2%. None
of these is mended yet (open item crossings). The run also takes the line bench to the twelve
crossings of process, rail and temperature. On the circuits of 1e0c718 it failed 36 of 84 runs, five
of them the line's ('Long end short at 125 C'); on those of f2deca3 it fails 31 of 84, the same
block decks as before, and the line bench passes at every crossing.

Long end short at 125 C
   The line bench at the twelve crossings of process, rail and temperature (``make line-range``,
   each process with its sign-off passives) gave a longest delay of 1.0549 and 1.1013 ns at ff and
   125 C (1.89 and 1.71 V), 1.1597 and 1.2283 ns at tt and 125 C, against 1.25 ns, and presets of
   0.7420 and 0.7740 ns at ff and 125 C and 1.2751 ns at ss, -40 C and 1.71 V, on the circuits of
   1e0c718. The floor, which the line carries at vctl = 0, was 1.67 bias units and an rppd on VDDA
   through a PMOS diode. The unit about doubles from -40 to 125 C (35 to 86 uA over the crossings,
   ``vtoi.sp``), while the line's delay times current grows only about 1.3 times, and the resistor
   branch grows with fast passives and the high rail, so the floor ran from 97 uA (tt, -40 C,
   1.71 V) to 178 to 180 uA at 125 C and 1.89 V at every process. Fitted by hand to the longest
   delays, the floor that gives about 1.33 ns everywhere stays near three units at -40 C and two at
   125 C, and follows the unit's spread between processes. The resistor branch is now replaced by
   an lv NMOS's gate-source voltage in weak inversion, which falls with temperature (0.27 to
   0.10 V) and sits higher at ss, held across an rppd by a follower and mirrored four times, beside
   1.465 units. ``vtoi.sp`` gives floors of 106.7 to 164.1 uA over the crossings (125.6, 141.2 and
   111.9 uA at tt, ss_hot and ff_cold, from 126.0, 149.6 and 112.6), a gain at vpre of 334.7, 282.4
   and 344.2 uA/V per tail (334.7, 281.2 and 344.1 before), the highest lv node 1.07 V with the
   bias dead, and ``vtoi_start.sp`` a start within 0.5% in 24.7 ns at tt and 27.6 ns at ff_cold
   (24.8 and 27.7 ns before). The line bench at every crossing then gives a longest delay of 1.2844
   (ff, 125 C, 1.89 V) to 1.4712 ns (ss_hot), a shortest of 0.5128 to 0.7632 ns (ss_hot, 0.7476
   before) and presets of 0.8440 to 1.1168 ns; ss at -40 C and 1.71 V, where the pump's fading
   current had left vctl moving 3.4 mV in the bench's last window, now settles. Two other sensing
   devices were tried by hand: with a 10u device ``vtoi.sp``'s floors predicted a longest delay of
   1.298 to 1.493 ns (delay taken as current to the power -0.9, not run on the line bench), and a
   40u device, in a by-hand deck of the branch alone, fitted a narrower spread but left 51 mV of
   sensing Vgs and its drain at 0.11 V at ff, 125 C and 1.89 V, too close to collapse. The plan's clamp of 0.55 to
   1.45 ns is still not held at every crossing: the long end is 1.4712 ns at ss_hot and the short
   end 0.5128 ns at ff, 125 C and 1.89 V. With less floor at ss_hot the lock sits higher on the
   pair's curve (vctl 0.7605 against 0.7311 V, Gm 286.8 against 269.5 uA/V per tail), and the
   model bench's bandwidth there rose from 24.831 to 25.315 MHz, out of its window. C_F is now 2.2%
   larger (37u x 37.8u), which gives 39.596, 24.482 and 54.538 MHz at tt, ss_hot and ff_cold against
   40.679, 24.831 and 55.999 MHz on the circuits of 1e0c718, and jitter estimates of 2.304, 1.705 and
   2.654 ps against 2.227, 1.699 and 2.529 ps (model bench by hand on both). The bias-noise deck of
   the jitter estimate then found no operating point at tt until it started from the V-to-I's nodes
   in the kicked run as well as the swing replica's. In the two-core CI run of 0a15a45 the line
   bench gives 1.3584, 1.4711 and 1.3272 ns at the long end at tt, ss_hot and ff_cold, the settling
   run's model_agreement is 53.78, 62.43 and 35.38% (52.53, 55.43 and 35.83% in that of 92724bb,
   whose circuits differ from 1e0c718 only in the npn's emitter length and where the wiring
   estimate is kept), and droop_later at ss_hot 197.45 ps against 152.33 ps; both rows stay open.

Drawn line
----------

``layout/cml_line.py`` draws D0, c1 to c16 and D17 in one row at a 14 um pitch, with the swing
replica (``layout/cml_swing.py``) at the right end, and ``make layout`` writes
``build/layout/cml_line.gds``. The block is 296 x 31.2 um (9250.8 um2 in the match). Every cell
is the same cell in the same orientation. Its npn13G2 pair stands one above the other, turned so
that the bases face the previous cell and the collectors the next, and the phase pair leaves on two
Metal2 spines down to the bottom edge, where the converter row sits. The swing replica copies a
cell's on side in its own layout.

Emitter length for the kit's cell
   The kit's npn13G2 cell in sg13g2_pr.gds has a 0.07 x 0.90 um emitter, and the line's schematic
   had le=0.96u, 7% more than the match allows. The schematic now says le=0.9u. The line bench's
   delays below include this change as well as the wiring.

Design rules met while drawing a cell
   The first cell alone, run through ``signoff run --only drawn`` on a scratch configuration,
   matched at once but failed five rules. The ntap under the vdda rail sat 0.18 um from the load
   PMOS's thick oxide against 0.27 (TGO.b), so it moved up by 0.1 um. Pads between two stacked vias
   joined no wire and missed the 0.144 um2 minimum area of Metal2 to Metal4, so they are 0.39 um
   squares. The collector stubs began with a square end that reached 0.085 um from the emitter's
   Metal1 (M1.b), so they start on the collector strip. A spine 0.09 um from the outp load's drain
   via merged two Via2 squares into one 0.28 um via, so the spine now sits on that via.

Coupling across the pair
   With the spines 0.8 um apart a cell's outp and outn shared 2.68 fF, which counts twice for a
   differential edge. Spreading them to 1.49 um brought it to 1.39 fF in the cell alone and 1.59 fF
   in the row. Each phase net carries 7.8 fF (p) and 8.4 fF (n) of wiring in all, against the
   3 fF a side that the schematic estimated, and the whole block 676.2 fF (``signoff run
   signoff/cml_line.toml --only drawn`` on commit 0b79768).

Extracted against schematic
   The line bench on the extracted line (``signoff sim signoff/clockgen.toml line`` at commit
   9910304) gave a preset delay of 0.9991, 0.9980 and 1.0298 ns at tt, ss_hot and ff_cold, against
   0.9819, 0.9845 and 1.0080 ns on the schematic with its wire estimates (two-core CI run of
   92724bb). The delay at full control moved from 0.5725, 0.7476 and 0.5604 to 0.5777, 0.7545 and
   0.5660 ns, and at zero control from 1.3552, 1.4047 and 1.3204 to 1.3830, 1.4263 and 1.3553 ns.
   The line is 1.4 to 2.7% slower across its range. Every line row keeps its margin (0.7545 ns
   against 0.8 at ss_hot is the closest), so the trim capacitors stay as they are.

Taps of the drawn line
   The ``taps`` bench, the extracted line alone with a converter on every tap, gave 0.553, 0.577
   and 0.535 ps at tt, ss_hot and ff_cold in the CI run of b838938, P15 to P16 being the longest
   interval by about 0.4 ps. Sign-off still fails the row there, because the converters are on
   their schematic and every cell of an analog row must be drawn, so line_taps stays open until the
   converter row is drawn.

Loop on the extracted line
   A sign-off run with every bench of ``signoff/clockgen.toml`` on the extracted line (commit
   0b79768, six cores) found no operating point for the loop bench's settling run at any corner:
   the gmin ladder ended with "timestep too small" in the divider's level shifter, the same
   many-state divider that left the mismatch samples without a start. In the same run the model
   bench's line sweep put the delay at equal control 2.1 to 3.2% above the schematic's (1002.1
   against 981.2 ps at 0.6 V and tt), and K_line at 1.5674, 1.1346 and 1.8858 ns/V at tt, ss_hot
   and ff_cold against 1.4952, 1.0698 and 1.7941 (two-core CI run of 92724bb). Beta from the blocks
   rose from 0.1375, 0.0977 and 0.1682 to 0.1480, 0.1051 and 0.1789, and the model's bandwidth at
   ss_hot from 24.83 to 25.97 MHz, out of its window. The nine dll samples that finished gave
   7.047 to 12.092 ps, on other draws than those of 92724bb, because the extracted line puts its
   devices in another netlist order.

   Three changes were then tried on the extracted line. The settling run started like the dll
   samples, held at a shunted operating point. A filter capacitor of 37 x 39.8 um, 7.6% larger, gave
   bandwidths of 36.44, 23.30 and 47.86 MHz (``signoff sim`` of the model at commit c62b370). With the
   held start the logic let the preset go on its fourth register write (32.07 ns at tt), after the
   start charge at 32 ns, so the charge moved to 33 ns, and the start errors asked rose to +120 ps
   at tt and +145 ps at ff_cold, because +105 ps had given +98.0 and +81.5 ps. At ss_hot the
   settling run then settled (static error -3.351 ps, worst interval 1.896 ps), but the lock run
   failed its start check. Its first error was -3.00 ps against about -11 ps asked, and the error at
   P16 kept moving, from +9.0 ps in the first cycle to -0.8 ps at 10 ns and -6.8 ps at 25 ns,
   while the line's bias settled from its operating point. No fix for that start was tried in
   time, so the IP's benches still simulate the schematic line, its wiring estimate now in the
   leaf cell line_wires, and none of the three changes is in the product (open item
   extracted_line_in_loop).

Open rows and their attempts
----------------------------

Each row that signoff/pending still holds is listed with the attempts made on it so far, by the
title of the entry above that records the change and its figure. A row reaches the release only as
met, or with three attempts and an analysis of why it is out of reach.

static_phase_error and phase_interval, met
   After the code search ('No operating point at ss_hot for some codes', 'Search two taps off at
   ss_hot'), the pump and PFD balance ('Balance at ss_hot', 'UP equaliser, set back') and the wider
   cell load ('Cell load widened for ss_hot'), the pump's dummy amplifier and 8u DN switches ('Dummy
   follower offset at ss_hot', 'DN switch drop') brought the settling run's static error at ss_hot
   from +11.37 to -0.951 ps. In the clean-clone CI run of c8e38cb spe_ps is 0.645, 0.951 and
   4.887 ps at tt, ss_hot and ff_cold, and interval_err_ps 3.764, 3.290 and 4.903 ps, so both rows
   are met. At ff_cold 2.1 ps of the error lay between the PFD inputs and the CML taps, in the
   converters of P0 and P16 under their unequal loads ('P0 converter dummy set to the idle
   controller'). With the new dummy the two-core CI run of cf94ae2 gives spe_ps 1.352, 3.376 and
   2.388 ps and interval_err_ps 3.595, 4.606 and 3.974 ps, so ff_cold has 2.6 ps of margin and
   ss_hot, where the taps now sit on the PFD and pump's own balance, 1.6 ps.

droop_later
   Met in the CI run of c8e38cb with 83.37 ps at ss_hot, where the later periods at 1.1 V were
   4.3112, 4.2473 and 4.3333 ns against a static 4.2500 ns. In the two-core CI run of cf94ae2, with
   the phases about 2 ps away from where the old P0 dummy held them and the same code 73, they are
   4.3095, 4.2477 and 4.4018 ns, 151.70 ps at worst, and tt and ff_cold give 2.58 and 1.08 ps. The
   worst period is 2.43 taps long, off the tap grid, so a sampler decided late rather than a tap
   being lost: a phase that crosses mid-rail at the sampling instant leaves its sampler undecided
   for 300 to 500 ps at ss_hot (open item sampler_decision). No attempt has been made on this row
   yet. It belongs with the controller's samplers at ss_hot.

model_agreement
   'Loop not first order on transistors', 'Model tail faster after the gain correction', the
   least-squares beta with the 20 mV step response ('First-order bandwidth understated the loop')
   and 'Pump ratio for the loop's bandwidth'. In the clean-clone CI run of c8e38cb the transistors'
   step tails fit beta 0.0932, 0.0604 and 0.1206 at tt, ss_hot and ff_cold against 0.1372, 0.0974
   and 0.1677 from the blocks, so 47.16, 61.06 and 39.04%. The block figure that disagrees is the
   PFD and pump gain of the pump deck, taken with vctl on a source (1.41, 1.31 and 1.44 of the held
   current), about 1.5 times what the closed loop shows. The first cycle after the step carries
   6.9 to 17.1 ps from the line itself, which the model leaves out.

phase_interval_mismatch
   'Mismatch over budget', 'HBT preamplifier ahead of the followers', 'Kit HBT mismatch does not
   scale with Nx' and 'Converter spread at ss_hot' are four attempts on the converter's delay
   sigma, which is 2.9 to 7.5 ps against its 1.1 ps share. The kit draws each npn13G2 with a 10%
   area sigma whatever its size, so only more devices help, and more devices load the line. In
   the CI run of 6689bc4 the dll bench's ten samples gave 8.48 to 13.45 ps. In the CI run of
   c8e38cb nine of the ten samples found no operating point ('Mismatch samples with no operating
   point'), and sample 8 gave 8.971 ps. Every sample now starts ('Mismatch samples started from a
   shunted operating point'). In the two-core CI run of cf94ae2 samples 1 to 4, 6, 7, 9 and 10 gave
   6.401, 16.259, 11.120, 7.492, 8.858, 6.382, 8.268 and 10.361 ps, and samples 5 and 8 failed their
   settling checks 30 ns after the release (the control moved 4.2 and 2.3 mV in the window). With
   40 ns they gave 11.291 and 9.340 ps, by hand with that run's header and netlist. In the two-core
   CI run of 92724bb every sample gave its figure: 5.740, 16.071, 9.774, 7.450, 11.291, 8.766, 7.091,
   9.340, 8.286 and 10.277 ps for samples 1 to 10. Samples 2, 5 and 10 miss 10 ps, the worst by
   6.1 ps, so the converters' matching is still the limit.

period_short
   'Period at code 0 and ss_hot', its second attempt, and the seven-stage replica recorded in the
   second attempt, which reached 2.4999 ns at ss_hot but broke the 4 ns search at tt. ss_hot is at
   2.7500 ns against 2.5 ns.

tile_span
   'Slow samplers at the boundary' (twice), 'Sampler decode' and the decode that does not wait for
   the middle sample. A sampler whose phase crosses mid-rail at the sampling instant stays
   undecided for 300 to 500 ps. The counts were 7 at ss_hot and 1.26 V and 2 at tt and 0.9 V
   ('Two sel lines at one ck') in the CI run of 6689bc4, and 4 at ss_hot and 1.26 V alone in the
   CI run of c8e38cb, after the edge_mux keepers changed.

period_4ns
   The load bank measured at the searched tap and the controller run at the searched code ('Search
   two taps off at ss_hot'). At ss_hot one load-bank step moves the period by two taps ('Fine steps
   of two taps at ss_hot'), so the fix belongs in the replica's load bank. In the CI run of c8e38cb
   the searched code 74 ran at 4.1559 ns on transistors, 155.95 ps off.

dll_bandwidth
   'Loop bandwidth above its window', 'Line cannot reach 1 ns at ss_hot', 'Cell load widened for
   ss_hot' (K_line at ss_hot from 0.73 to 0.97 ns/V), C_F from 1.68 to 2.10 pF at tt, and the faster
   line with the PFD and pump work and the 3/5 pump that was tried ('Pump ratio for the loop's
   bandwidth'). In the clean-clone CI run of c8e38cb the model gives 40.919, 24.889 and 55.956 MHz
   at tt, ss_hot and ff_cold, from beta from the blocks. The transistors' own step tails give 21.0,
   12.4 and 29.8 MHz by the same closed loop. Either way the spread between ss_hot and ff_cold is
   about 2 : 1 against the 1.31 : 1 that a common window allows, and it follows the V-to-I's gain
   over C_F (116 against 190 uA/V a pF per tail), so the next change is a V-to-I whose gain tracks
   the bias's switched capacitor, once the pump deck's gain agrees with the loop.
   With the V-to-I's new floor and a 2.2% larger C_F ('Long end short at 125 C') the two-core CI
   run of 0a15a45 gives 39.596, 24.482 and 54.538 MHz.

flow_violations, flow_setup and flow_hold
   The logic's OpenROAD flow script is not built yet, so no attempt is recorded.

ci_time
   The run store's removal paid its CPU back with shorter runs (replica windows per code, line
   sweeps from an operating point, the loop's search reusing its own controller run), and the
   clean-clone CI run of 6e74903 took 86 minutes. Then 'Two runs in place of one closed loop', and
   with it 'Block runs side by side' and 'Line bench from its operating point': the CI run of
   8d1a6a9 took 62.5 minutes, 43.8 for the benches and 16.8 for the faults, with about 320
   CPU-minutes in its benches against 350, and the run of 6689bc4 took 56.6 minutes (39.1 and
   16.5) with about 284. The benches are CPU-bound on 8 cores (7.3 busy on average in the first). The loop bench repeats the model bench's block runs at each corner (about 15
   CPU-minutes), its lock run of the whole IP at a 10 ps step takes about 9, and ten dll samples
   take 54, so reaching 200 CPU-minutes needs cheaper decks, not other scheduling.

   The third attempt cut every part to an allocation of 200 CPU-minutes for two cores:
   'Shorter settling runs', 'Cheaper block runs in the model and line benches', 'Controller
   operating points by source stepping', 'Logic bench run time' and 'Mismatch samples started from
   a shunted operating point'. ``taskset -c 0,1 bash .ci/run`` on a clean clone of cf94ae2 with an
   empty HOME took 100.8 minutes (80.6 for the benches, 19.4 for the faults), and its benches and
   faults printed 196.3 CPU-minutes: loop 69.0 against 60, dll 41.4 against 35, faults 36.6 against
   33, model 24.7 against 27, ctrl 17.6 against 27, line 6.9 against 10 and logic 0.1. On two
   pinned cores a run costs about half the CPU that it printed on eight loaded cores: the model
   bench at tt printed 8.9 CPU-minutes by hand on two cores at 4995182 and 16.8 in the eight-core
   CI run of c8e38cb, on the same circuits and bench.
   The dll bench's 40 ns settle since then adds about 0.3 CPU-minutes a sample, so the next run
   sits at the limit. The loop bench is the part over its share: its settling run at ss_hot needs
   its 10 ps step limit and its 140 ns step, and it repeats the model's block runs at every corner,
   because benches share no results.
   With the drawn line's configuration in CI, ``taskset -c 0,1 bash .ci/run`` on a clean clone of
   0a15a45 with an empty HOME took 89.9 minutes and 175.6 CPU-minutes, the dll bench 40.9 against
   35 and every other part under its share, so the row is met and off the open list.
   Since then the line step run, one of those block runs, stops at 44.2 ns instead of 58.2 (see
   'Cheaper block runs in the model and line benches'). ``taskset -c 0,1 bash .ci/run`` on a clean
   clone of 92724bb with an empty HOME took 99.7 minutes and 196.3 CPU-minutes in all (0.4 for the
   tests, 195.4 printed by the benches and faults), and ended SIGNOFF OPEN: loop 61.0 against 60,
   dll 45.0 against 35 with all ten samples giving figures, faults 34.4 against 33, model 26.8,
   ctrl 20.0, line 7.7 and logic 0.1. The row is met, with 3.7 CPU-minutes and 10.3 minutes of
   margin; the dll samples, now all running to their figures, took the loop's saving.
