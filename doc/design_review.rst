Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification with
concrete cases at the worst corner. Ten faults were found and the plan was changed for each. A second
reading of the revised plan found three more cases (R2-1 to R2-3). The table keeps each finding with
the test or run that covers it and the result so far. Runs named ``line``, ``ctrl`` and ``loop`` are
the sign-off benches; ``benches/cells/NAME.sp`` are the block design decks, run with
``benches/cellsim.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - Samplers never cleared, so the previous sel is live when tp rises and ck fires at once on a
       phase that is already high; kit flops give sel after the selected phase
     - serious
     - Sense-amplifier samplers cleared while tp is low, mux legs enabled only by the new sel,
       bubble-tolerant decode, L = 6
     - ``benches/cells/core_offset.sp``, ``core_duty.sp`` and ``core_delay.sp`` at tt, with a kit
       inverter chain in place of the replica: eight phase offsets across one tap, 48% and 52% duty,
       and the loop delay stepped in quarter taps all gave whole-tap periods and no glitch. sel is
       valid 176 / 242 / 130 ps after tp at tt / ss_hot / ff_cold (220 ps missed at ss_hot). The
       ``ctrl`` bench runs codes 0 and top at every corner; the sweep with codes for n = 24, 32 and
       40 is not built yet and is on the open list.
   * - DR-2
     - Kit-flop PFD overlaps UP and DN for 0.3 to 0.46 ns, so pump mismatch gives 6 to 9 ps of
       static phase error and the reset cycle outlasts a reference period at ss_hot
     - serious
     - Custom TSPC PFD with a short reset path
     - ``benches/cells/pfd.sp``: overlap 163 / 229 / 121 ps and reset cycle 379 / 523 / 281 ps at
       tt / ss_hot / ff_cold. The 60 to 120 ps overlap and the 0.5 ns reset at ss_hot are missed;
       the reset loop is three loaded stages. ``loop.spe_ps`` is printed at every corner.
   * - DR-3
     - PFD enable retimed on P0's falling edge opens after P16(k), so the first comparison pairs the
       wrong edges and the loop runs to the fast clamp
     - serious
     - Enable retimed on P0's rising edge; preset of 0.9 to 1.1 ns
     - ``benches/cells/pfd.sp``: the PFD opens 352 / 493 / 255 ps after P0, and with line delays of
       0.8 and 1.2 ns the first pulse has the right sign at every corner. The dll bench from presets
       of 0.80 to 1.20 ns is not built yet and is on the open list.
   * - DR-4
     - Lock sampler blind (P1 at P0) and inside the flop aperture in true lock, so the sequencer
       never locks or accepts a line at the fast clamp
     - serious
     - Flags for a line more than two taps slow or fast, with 30 ps from threshold to aperture
     - ``benches/cells/lock_detect.sp`` at three corners: clean at 1.0 ns, flagged from 0.55 to
       0.875 ns and from 1.125 to 1.45 ns. Thresholds +59 / -51 ps at tt, +82 / -74 ps at ss_hot,
       +44 / -34 ps at ff_cold. Both flags come from p16c because P12 sampled at P0 only moves at
       line delays of 2/3 and 4/3 ns. The logic-bench case at the fast clamp waits for the logic.
   * - DR-5
     - An 8 ns relaunch ORed with ck masks the next ck, or toggles twice
     - serious
     - 100 to 150 ps one-shot on relaunch's rising edge inside clock_ff
     - ``benches/cells/clock_ff_timing.sp``: one-shot 116 / 169 / 85 ps at tt / ss_hot / ff_cold,
       outside 100 to 150 ps at the two extremes; ``core_relaunch.sp``: one relaunch gives exactly
       one Q edge. The ``ctrl`` bench relaunches from a kit flop on a 125 MHz clock at every corner;
       at tt the period after the relaunched one was 6.4 ps off the grid (ctrl, tt, 1 glitch).
   * - DR-6
     - P0's converter carries the PFD, two sampler clocks and the retime flop, so it is about 8 ps
       late and the wrap interval is 5.6 ps short
     - serious
     - Equal first-stage loads on every converter; extra clock loads behind the second stage (aux)
     - ``line`` bench at tt prints each converter's delay under equal loads: 105.8, 104.6, 104.8,
       104.6 and 105.2 ps for P0, P4, P8, P12 and P16. P0's and P16's aux loads still differ (PFD
       input and two sampler clocks against a PFD input and one sampler); the dll bench without
       mismatch is not built yet.
   * - DR-7
     - A fixed-resistor load cannot follow the tail current, so the line misses 0.8 ns at ss_hot and
       1.25 ns at ff_cold
     - serious
     - Constant-swing PMOS loads set by a swing replica, delay times current constant within 10%
     - ``benches/cells/cml_cell.sp`` at tt: delay times current 8.66 to 10.25 fC from 100 to
       250 uA (within 8.4%). ``line`` bench in the CI sign-off run: 0.558 to 1.243 ns at tt and 0.551 to 1.217 ns at
       ff_cold, so the slow end misses 1.25 ns by 7 and 33 ps. At ss_hot the bias had not settled
       within the bench's 48 ns preset and the pump moved vctl by only 11 mV, so the 0.555 and
       1.731 ns printed there are not a range of the line.
   * - DR-8
     - With an rppd-set transconductance the bandwidth leaves 15 to 25 MHz at ff_cold
     - serious
     - V-to-I transconductance from a constant-gm bias whose resistor is a switched cap_cmim
     - ``benches/cells/vtoi.sp`` and ``pump.sp``: beta 0.117 at tt, 0.055 at ss_hot and 0.157 at
       ff_cold at the preset control. The bias runs in moderate inversion, so gm is only roughly
       constant, and at ss_hot the V-to-I's output headroom limits its Gm. ``model.bw_mhz`` waits
       for the model.
   * - DR-9
     - The full loop costs 33 to 45 CPU-minutes a corner, 180 to 230 for the whole run
     - serious
     - Loop from a preset near T with the droop and step in one run; the two-run form where a corner
       would exceed 30 minutes
     - CPU minutes of each bench and corner from the CI sign-off run are kept in the README: loop
       26.9 at tt (over its 20-minute share, because the run starts from ``uic`` and holds the
       preset for 48 ns while the bias restarts), line 4.3 to 5.7, ctrl about 9.5 a run. The
       whole run, with the fault's three line runs, took 36 minutes on 8 cores. The loop at
       ss_hot and ff_cold stopped early, so their cost is not known yet.
   * - DR-10
     - The watchdog fires during calibration and puts a second edge in flight; a constant clk_pre
       aliases; the rate check trips on a legitimate supply ramp
     - serious
     - pulse_gen accepts only the edge that Q launched; watchdog held clear while run is low; no
       rate check
     - pulse_gen's level rule is in the transistor controller. The logic-bench cases wait for the
       logic.
   * - R2-1
     - A relaunch that is itself lost leaves the watchdog held clear for good, because it waits for a
       clk_pre edge that never comes
     - serious
     - The watchdog restarts its count after each relaunch and relaunches again when it expires
     - Not built yet: the rule is part of the logic's description in ``doc/logic.rst``, and the case
       stands on the open list.
   * - R2-2
     - A timeout of 8 taps on tp can end tp before a late ck at ss_hot, losing the toggle
     - serious
     - Timeout of at least 12 taps at every corner; tp swept across one tap in ctrl
     - pulse_gen's timeout is 2.48 / 3.19 / 1.52 ns at tt / ss_hot / ff_cold
       (``benches/cells/pulse_gen_timeout.sp``). ``core_delay.sp`` steps the loop delay in quarter
       taps at tt with no lost pulse; the same sweep on the replica in the ``ctrl`` bench is not
       built yet and is on the open list.
   * - R2-3
     - Calibration forces Q low at an arbitrary instant and clocks the tile with every trial code
     - serious
     - An enable on clock_buf that changes only while Q is low and is set only in the run state
     - clock_buf has an enable retimed on Q's falling edge (``benches/cells/clock_buf.sp``, slew 53
       and 44 ps at tt with the gate in place). The logic's planned stop, which lowers the enable
       before run, is part of ``doc/logic.rst``; the logic is not built yet.
