Sampled model
=============

The model is a small Python package (``model/``) that follows the DLL and the period synthesis one
event at a time. It is what the logic's cocotb bench closes its loops around, and what the
calibration search runs on before a code is tried on transistors. At typical it needs no simulation
(``model.params.typical()``), and at a corner the ``model`` bench fits it to the blocks it simulates
there.

Modules
-------

=================  ==================================================================================
Module             Contents
=================  ==================================================================================
``params``         ``Params``: the grid (``tap``, ``lead``), the loop (``beta``, ``k_line``, ``icp``,
                   ``c_f``, ``pump_offset``, ``line_response``, ``preset_error``, clamps), the output
                   path (``d_o``, the replica table ``d_s(code, v_tile)``), and the loop's
                   ``closed_loop(beta, line_response)`` and ``first_order_bandwidth(beta)``
``dll``            ``Dll``: one reference cycle per ``cycle(enabled)``, ``preset()``,
                   ``force_delay()``, and the lock detector's ``slow`` and ``fast``
``period``         ``period(params, code, v_tile)`` and ``Synth.half_period(level)``
``pulse``          ``Output``: Q and the edges in its replica path, with relaunch, lost pulse, stop
                   and the single-edge rule
``search``         ``search(count_at, target)``, the calibration search, and ``count_for_period``
``jitter``         the edge sigma of one node and the period jitter of a path
=================  ==================================================================================

DLL loop
--------

Each reference cycle the PFD compares P16 with the next P0 and the pump moves the filter, so the
line's error (delay less 1 ns, positive when P16 is late) follows

   e[k+1] = (1 - beta) e[k] + offset,    beta = K_line Icp / C_F

where K_line is the line's delay slope against vctl at the settled control, Icp the charge that the
PFD and pump deliver per second of error, and C_F the filter capacitor. The offset is the delay step
that the pump's net charge at zero error gives, so the static error is offset / beta. A net charge
into vctl raises the tail current and shortens the line, so it gives a negative offset and P16
settles early. beta moves with the control as the line's slope does, and the model scales it by the
measured delay curve.

The preset puts the line at 1 ns plus ``preset_error``. The line is clamped to ``clamp_min`` and
``clamp_max``. When the PFD is enabled with the line shorter than ``enable_open``, P16(k) has passed
before the PFD opens and P0(k+1) pairs with P16(k+1), so the loop runs to the fast clamp and stays
there. ``slow`` and ``fast`` are set when the error is more than two taps either way, as the lock
detector flags them.

The transistor line does not follow the control at once. After a step of vctl the V-to-I and the
swing replica's loop take three to five reference cycles to move most of the delay (ten at ss_hot),
and the bench measures this step response h per reference cycle (``line_response``). A correction made in cycle j reaches
the line as h[k - j] of itself in cycle k, and h is 1 past its last measured cycle:

   e[k+1] = e[0] + sum over j of (-beta e[j] + offset) h[k - j]

With an empty ``line_response`` this is the first-order recursion above.

Bandwidth
~~~~~~~~~

The bandwidth is the -3 dB point of the closed loop from a change of the reference period to the
line's delay. With G(z) the line's impulse response (the differences of h),

   H(z) = beta z^-1 G(z) / (1 - z^-1 + beta z^-1 G(z))

and ``params.closed_loop(beta, line_response)`` returns the lowest frequency at which the gain
``abs(H(e^jw))`` falls below 1/sqrt(2), with the gain's peaking in dB. It fails for an unstable loop. For a line that
follows at once this is the familiar bw = -ln(1 - beta) f_ref / (2 pi) within 0.5%
(``first_order_bandwidth``), so beta = 0.118 gives 20.0 MHz. A late line raises the -3 dB point,
because corrections already made keep arriving while the loop corrects again. The peaking stays
near 0 dB until the line's delay reaches about 1 / (2 beta) cycles. The bench prints the first-order
figure beside bw_mhz.

Comparison with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench's settling run steps the reference phase by 100 ps after lock and records the
transistors' error for 25 cycles. It then finds the beta at which the model's recursion, with the line's measured step
response, follows that tail best in the least-squares sense, and compares it with beta from the
blocks:

   model_err_pct = 100 abs(beta_blocks - beta_fitted) / beta_fitted

The first cycle after the step is left out of the fit, because the pump pulse also kicks the tail
bias that it shares with the line, which the model does not carry. The bench prints both betas,
what the fit leaves, and the rms difference between the transistors and the model with beta from
the blocks. The error sequences go to ``model_error.csv``, and ``make model-runs``
(``tools/model_runs.py``) plots them in ``doc/plots/lock_transient.png`` and runs a cold start,
the calibration at three tile supplies and a 20 us run with a rippling tile supply on the model.

Period synthesis
----------------

An edge of Q travels through the replica, the level shifter and the pulse generator (D_s), samples
the phases, and comes back through the mux and the flip-flop (D_o). Each half period is therefore

   n = ceil((D_s + D_o) / tau) + L,    tau = 62.5 ps,  L = 6

taps, and one tap more when the next phase edge is due within ``aperture`` of tp, because the
samplers take 20 to 30 ps to decide and such a phase already counts as risen. The default is 25 ps.
The bench moves it when the controller's half periods at code 0 show otherwise (at tt a phase due
27 ps after tp already counted as risen). Rising and
falling edges of Q have their own D_s and D_o, so the two halves of a period can differ by a tap.
For example D_s + D_o = 1.59 ns gives 26 + 6 = 32 taps a half and a 4.0 ns period.

D_s at 1.2 V is a table of all 512 codes. The tile supply scales it by an alpha-power law
(``v_th``, ``alpha``). Those two values are not fitted by the bench and only serve the logic
bench's supply steps.

Lost pulse and relaunch
-----------------------

``pulse.Output`` keeps the edges in flight through the replica. Because the replica's input is Q,
its output changes level with every edge, and pulse_gen fires only while that level equals Q. A Q
toggle from any source drops tp and cancels a pending edge. So when a relaunch or a glitch puts a
second edge in flight, the older one arrives with the wrong level and dies within one half period.
``lose()`` drops every edge in flight, as a deep tile dip would, and the output then stays still
until the next ``relaunch()``.

Calibration search
------------------

The RTL runs the same steps. The count is the number of clk_pre edges (Q divided by 4) in 1024
cycles of the 125 MHz logic clock, so a 4 ns period gives 512. The count falls as the code rises.

1. Coarse bits code[8:4] by binary search, from the top bit down, with the load bank code[3:0] at 8.
   A bit is kept when the count is still at or above the target.
2. Load bank bits the same way, with the coarse bits fixed.
3. The count of the code found is taken again. If it is below the target (every code is too slow)
   or it is the top code and still above the target (every code is too fast), the search fails and
   keeps that code, which is the nearest.
4. Otherwise the count of the next code is taken as well, and the code nearer the target wins (the
   lower one on a tie).

Note that the load bank spans about 1.5 coarse steps, so a target just below the next coarse step
can be out of the load bank's reach from the coarse code found. The search then lands up to half a
coarse step away.

Jitter estimate
---------------

ngspice's devices are silent in a transient, so the random jitter is an estimate. Two decks carry
the path from the reference edge to tile_clk. The line deck runs cmos2cml, d0 and c1 to c8 on the
real bias block, V-to-I and swing replica at the lock point's vctl, with the converters under their
loads. The controller deck runs edge_mux, clock_ff and clock_buf with its enable held on by a bench
level and 0.5 pF on tile_clk. We kick 18 nodes with small charges at offsets across their edges and
take each edge shift per coulomb (the impulse sensitivity h), read downstream less the shift of an
upstream probe. For ``.noise`` each node and its stage's inputs are held at the voltages they have
as the node crosses in the transient, so a node without a DC state (ck, q, the enable flop) still
gets its noise current, flicker included.

A period at 250 MHz is the difference of two rising edges that leave through the same phase four
reference cycles apart, so each source's spectrum is weighted by 4 sin²(πfT) with T = 4 ns, and
noise that is common to the taps (the V-to-I, the swing replica and the cells' share on the bias
lines) is summed along the taps. The tap delay's sensitivity to vtail and vpl comes from slow
current ramps on a copy of the V-to-I and swing replica. The bench prints each source's density,
sensitivity, edge sigma, how many times it sits on the path and its share of the total.

Left out, and printed beside the figure: the bias block's own noise (vbn is held for ``.noise``
because the bias has no DC state with its clock stopped), the pump and filter noise on vctl, and the
replica, level shifter, pulse generator and samplers, which choose the tap but do not time the
edge. The DLL's tracking of slow noise is not credited, and each node's noise is taken at its
crossing for its whole kick window, which overstates floating nodes, so the estimate leans high.

The model bench
---------------

``benches/model_fit.py`` fits the model at one corner from its own block runs and prints three figures.

=================  ====================================================================================
Figure             How it is made
=================  ====================================================================================
``bw_mhz``         The line with its converters on the V-to-I, each of vctl = 0.45, 0.6, 0.75 and
                   0.9 V from its own operating point, gives the control at a 1 ns line (a quadratic
                   through the three levels nearest it). A second run there steps vctl by 20 mV up
                   and then down and gives h and K_line. Pumps held up and down, and two PFD and pump
                   pairs on clocks 20 ps apart either way, run at that control and give Icp. C_F
                   comes from a 20 uA ramp into the filter. The V-to-I, pumps and converters take
                   vbn from a bias-only run. bw_mhz is the -3 dB point of H with that beta and h.
``search_err_ps``  The replica and shifter at the 32 coarse codes and the 4 load bits, and the
                   controller at code 0 for D_o, the pulse generator's share of D_s and the sampler
                   aperture. The model's search for 4 ns then picks a code, which the transistor
                   controller runs.
``jitter_ps``      The kick and noise runs above, at the line's settled bias.
=================  ====================================================================================

Each line run starts from its operating point. A level of the sweep runs 8 ns and must not move by more than 0.4% between two launches in its last
4 ns. The control steps are made 0.2 ns after P0's crossing, where the pump's charge lands in the
closed loop, so cycle 0 of h is the wavefront that has just left P0. At ss_hot the line still
drifts by about 0.5 ps/ns 6 ns after its operating point, and in the CI run of cf94ae2 the line was
within 1.4% of its settled change from cycle 8 on at every corner, so the first step waits 10 ns,
each step is held 17 ns, h carries 12 cycles, and the settled change is read on cycles 13 to 15. The up and
the down step are averaged, which also cancels a drift that is left. K_line is the mean change of
the two steps over 20 mV. The slope of the sweep's quadratic is printed beside it.

The replica sweep holds Q high for twice the typical table's delay plus 0.5 ns at each code
(1.6 ns at code 0, 5.6 ns at the top code, against 4.4 ns measured there at ss_hot).

The bench fails when a level that the fit uses is still moving, when no level brackets a 1 ns line,
when a control step moves the line the wrong way or the line is not within 5% of its settled change
12 cycles after a step, when the loop with the measured h is unstable, when a pump or tail carries no
current or is still moving, when the PFD charge has the wrong sign, when a replica delay outlasts its
window, when the controller misses an edge or a select, when a block never crosses its mid-rail for
the noise run, or when a kick moves no edge.

Results
-------

Each column comes from ``python3 benches/model_fit.py --corner CORNER --folder build/model/CORNER``
on the schematic netlists, one corner at a time.

=============================  ===========  ===========  ===========
Figure                         tt           ss_hot       ff_cold
=============================  ===========  ===========  ===========
vctl at 1 ns                   0.604 V      0.758 V      0.505 V
K_line from the 20 mV steps    1.418 ns/V   1.018 ns/V   1.701 ns/V
K_line from the quadratic      1.319 ns/V   0.976 ns/V   1.703 ns/V
Icp held                       138.7 uA     162.3 uA     121.2 uA
PFD and pump gain              165.1 uA     138.4 uA     149.4 uA
C_F                            2.096 pF     2.303 pF     1.889 pF
beta                           0.1117       0.0611       0.1345
static error from the offset   -1.14 ps     +17.25 ps    -0.56 ps
``bw_mhz``                     38.9         15.9         49.1
peaking                        0 dB         0 dB         0 dB
first-order bandwidth          18.8 MHz     10.0 MHz     23.0 MHz
``search_err_ps``              0.01         93.76        0.00
``jitter_ps``                  2.169        1.567        failed
CPU, whole bench               15.0 min     12.6 min     14.4 min
=============================  ===========  ===========  ===========

The line's step response h at the same control, as a fraction of the settled change:

=======  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Cycle    0      1       2      3      4      5      6      7      8      10     15
=======  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       0.018  -0.012  0.066  0.381  0.716  0.935  1.030  1.045  1.031  1.004  1.001
ss_hot   0.022  0.086   0.125  0.239  0.400  0.550  0.678  0.783  0.856  0.940  0.995
ff_cold  0.015  -0.041  0.149  0.630  0.969  1.077  1.050  1.010  0.998  1.007  1.001
=======  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====

bw_mhz is inside its 15 to 25 MHz window at ss_hot only. The late line roughly doubles the
bandwidth against the first-order figure at every corner, and the loop still shows no peaking,
because the line's delay stays below 1 / (2 beta) cycles. With these responses ``closed_loop``
puts the window at beta = 0.065 to 0.087 at tt, 0.059 to 0.083 at ss_hot and 0.068 to 0.092 at
ff_cold. At ss_hot the line needs ten cycles to reach 90% of a step, against two for the line we
are aiming at.

At tt the small steps give a K_line 7% above the quadratic's. The V-to-I's Gm is 245 uA/V per
tail between 0.45 and 0.6 V and 327 uA/V above, and the quadratic through 0.45, 0.6 and 0.75 V
bends across that change. At ff_cold the two agree within 0.2%.

The pump's net charge at zero error is into vctl at tt and ff_cold and out of it at ss_hot, so the
model's static error is negative at tt and ff_cold and +17.25 ps at ss_hot, P16 late.

At ss_hot the searched code 74 runs at 4.0938 ns on the transistor controller, one and a half taps
long, so period_4ns is not met there. At ff_cold the jitter estimate stopped at its own check that
the tap delay follows vtail and vpl quasi-statically (281 fs left by the fit), so that column has no
jitter figure, and its CPU time runs to that stop.

Each ngspice run uses one thread, so its wall time is about its CPU time. The line sweep takes 1.8
to 2.3 minutes, the line steps 2.4 to 3.3 minutes, the two replica sweeps about 1.5 minutes and the
two controller runs about 3.5 minutes. The line and pump runs go side by side with the replica and
controller runs, so each of the two threads takes 5 to 7 minutes, and the jitter estimate follows.
