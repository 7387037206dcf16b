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
                   ``c_f``, ``pump_offset``, ``preset_error``, clamps), the output path (``d_o``, the
                   replica table ``d_s(code, v_tile)``), and ``bandwidth(beta)``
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
line's error (delay less 1 ns) follows

   e[k+1] = (1 - beta) e[k] + offset,    beta = K_line Icp / C_F

where K_line is the line's delay slope against vctl at the settled control, Icp the charge that the
PFD and pump deliver per second of error, and C_F the filter capacitor. The offset is the delay step
that the pump's net charge at zero error gives, so the static error is offset / beta. beta moves
with the control as the line's slope does, and the model scales it by the measured delay curve.

The preset puts the line at 1 ns plus ``preset_error``. The line is clamped to ``clamp_min`` and
``clamp_max``. When the PFD is enabled with the line shorter than ``enable_open``, P16(k) has passed
before the PFD opens and P0(k+1) pairs with P16(k+1), so the loop runs to the fast clamp and stays
there. ``slow`` and ``fast`` are set when the error is more than two taps either way, as the lock
detector flags them.

The closed-loop bandwidth follows from beta as bw = -ln(1 - beta) f_ref / (2 pi). For example
beta = 0.118 gives 20.0 MHz, and the 15 to 25 MHz window is beta = 0.090 to 0.145.

The transistor line does not follow the control at once. After a step of vctl the V-to-I and the
swing replica's loop take three to five reference cycles to move the delay, and at ff_cold it
overshoots by about 30% before it settles. The bench measures this step response per reference
cycle from the control steps of its line sweep (``line_response``), and a correction made in cycle
j then reaches the line as h[k - j] of itself in cycle k:

   e[k+1] = e[0] + sum over j of (-beta e[j] + offset) h[k - j]

With an empty ``line_response`` this is the first-order recursion above. The loop bench compares
the two on a 100 ps reference phase step. It takes the per-cycle factor by which each error tail
decays after its peak as 1 - beta (for a first-order loop that is exactly beta), and prints
model_err_pct from the two. In a loop bench run by hand at tt the model's tail decays by 0.839 a
cycle and the transistors' by 0.807 (beta 0.162 against 0.193, model_err_pct 16.2).
``doc/plots/lock_transient.png`` shows both error sequences from that run, written by
``make model-runs`` (``tools/model_runs.py``), which also runs a cold start, the calibration at
three tile supplies and a 20 us run with a rippling tile supply on the model.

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

ngspice's devices are silent in a transient, so the random jitter is an estimate. For a block on the
path from the reference edge to tile_clk we kick its output node with 24 small charges, one
every other cycle at offsets across the rising edge, and take the edge shift per coulomb (the
impulse sensitivity h). A ``.noise`` run with the block held at its crossing gives the node's white
noise current density S. One edge then moves by

   sigma^2 = S / 2 * sum(h^2) * spacing

and a period at 250 MHz, which is the difference of two independent edges, by the square root of
twice the summed variances. A line edge passes 8.5 taps on average and each tap has two output
nodes, so the cell's variance counts 17 times.

The bench prints each source's share. Only the line cell and the converter are simulated so far.
The tile clock buffer is left out because its enable flop has no state at DC, so ``.noise`` finds
no crossing for it. The mux, the samplers, the flip-flop, the input buffer (cmos2cml), flicker noise
and the stages inside a block ahead of its output node are left out as well, and the bench says so
beside the figure. The replica only moves the tap choice near a boundary and is not simulated
either.

The model bench
---------------

``benches/model_fit.py`` fits the model at one corner from its own block runs and prints three figures.

=================  ====================================================================================
Figure             How it is made
=================  ====================================================================================
``bw_mhz``         The line with its converters on the V-to-I, vctl stepped through 0.45, 0.6, 0.75
                   and 0.9 V. K_line is the slope at 1 ns of a quadratic through the three levels
                   nearest the 1 ns point. Pumps
                   held up and down, and two PFD and pump pairs on clocks 20 ps apart either way, run
                   at that control and give Icp. C_F comes from a 20 uA ramp into the filter. The
                   V-to-I, pumps and converters take vbn from a bias-only run.
``search_err_ps``  The replica and shifter at the 32 coarse codes and the 4 load bits, and the
                   controller at code 0 for D_o, the pulse generator's share of D_s and the sampler
                   aperture. The model's search for 4 ns then picks a code, which the transistor
                   controller runs.
``jitter_ps``      The kick and noise runs above, at the line's settled bias.
=================  ====================================================================================

ngspice finds no operating point for the swing replica, so the line run starts from zero. Its
first level takes 36 ns while vpl slews down from the rail, and each later level 16 ns, because the
swing loop rings for about 10 ns after a step. This run is most of the bench's time.

The bench fails when the line is still moving at the end of a level that the fit uses (0.4%
between two windows),
when no level brackets a 1 ns line, when a pump or tail carries no current or is still moving,
when the PFD charge has the wrong sign, when the controller misses an edge or a select, when a
block never crosses its mid-rail for the noise run, or when a kick moves no edge.

Results
-------

The tt column comes from ``signoff sim signoff/clockgen.toml model --corner tt``, and the other two
from ``python3 benches/model_fit.py --corner CORNER`` run by hand about 20 minutes earlier, all on the
schematic netlists. The blocks were changing between these runs (an earlier tt run gave 37.5 MHz),
and ss_hot stopped at the line sweep.

====================  ==========  ==========  =====================================
Figure                tt          ff_cold     ss_hot
====================  ==========  ==========  =====================================
vctl at 1 ns          0.564 V     0.524 V     none up to 0.9 V (1.017 ns there)
K_line                1.61 ns/V   1.66 ns/V
Icp held              139 uA      122 uA
Icp from PFD pulses   237 uA      170 uA
C_F                   1.675 pF    1.511 pF
beta                  0.228       0.187
``bw_mhz``            41.2        32.9        not measured
``search_err_ps``     62.49       0.00        not measured
``jitter_ps``         0.83        0.87        not measured
CPU                   7.6 min     10.7 min
====================  ==========  ==========  =====================================

The bandwidth is above its 15 to 25 MHz window at both corners. The PFD delivers 1.4 to 1.7 times
the held pump current per second of error, and the V-to-I's gain is 300 to 320 uA/V per tail against
the 268 uA/V of the first cut, so beta is nearly twice the 0.118 it was sized for. At tt the
searched code (156) runs at 4.0625 ns on transistors against 4.000 ns in the model, one tap long.
The cause is not found yet. The replica table built from separate coarse and load-bank sweeps, and
the aperture fitted at code 0 alone, are the two suspects.
