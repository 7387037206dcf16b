Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification with
concrete cases at the worst corner. Ten faults were found and the plan was changed for each. A second
reading of the revised plan found three more cases (R2-1 to R2-3), and a review of the first loop on
transistors found nine repairs to the benches (B-1 to B-9, with B-10 and B-11 found later) and nine to the circuits (R-1 to R-9).
A review of sign-off over every corner found fourteen more (S-1 to S-14), and the clean-clone CI run
of 6e74903 one more (S-15). A review of the plan after the corners were first run added five
(DR-11 to DR-15), a review after the DLL core settled six more (DR-16 to DR-21), and the corner
crossings' line range one (DR-22). CI-1 to CI-5
are the faults that made sign-off miss a two-core machine, with the run that shows each mended.
The table keeps each finding with the test or run that covers it and the result so far. Runs named
``line``, ``ctrl``, ``model``, ``loop`` and ``logic`` are the sign-off benches, and "the CI run" is
the clean-clone ``bash .ci/run`` named in the README. ``benches/cells/NAME.sp`` are the block design
decks, run with ``benches/cellsim.py``.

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
     - ``benches/cells/core.sp`` at tt, with its duty, phase-offset and quarter-tap cases, and a kit
       inverter chain in place of the replica gave whole-tap periods and no glitch. The ``ctrl``
       bench now runs codes for n = 24, 32 and 40 and a tile-supply staircase across more than a tap
       at n = 24 with 48% and 52% phase duty, and judges each period against the replica's own delay
       through the half-period rule. In the CI run it gave no glitch at tt and ff_cold at 1.2 V and
       at tt at 1.26 V, and period_max_ns of 7.06 ns at ff_cold. At ss_hot it counted 5 glitches at
       1.2 V and 8 at 0.9 V: a sampler whose phase moves at the sampling instant takes up to 600 ps
       to decide, so sel is late (open, tile_span). At 0.9 V the bench's own expectation is one tap
       long at tt and ff_cold (2 glitches each), because the replica-alone run toggles more slowly
       than the loop.
   * - DR-2
     - Kit-flop PFD overlaps UP and DN for 0.3 to 0.46 ns, so pump mismatch gives 6 to 9 ps of
       static phase error and the reset cycle outlasts a reference period at ss_hot
     - serious
     - Custom TSPC PFD with a short reset path
     - ``benches/cells/pfd.sp``: the first-cut PFD's overlap is 163 / 229 / 121 ps at tt / ss_hot /
       ff_cold. A redesigned PFD gave 83.1 / 120.05 / 60.3 ps and a reset cycle of 336 / 467 / 247
       ps, but its gain near zero of 1.7 to 1.8 limit-cycled the closed loop at tt, so the first cut
       stays in and the overlap stays open (design notes, Faster PFD limit-cycles the loop).
       ``loop.spe_ps`` in the CI run: 7.75 ps at tt and 5.87 ps at ff_cold, against 5 ps (open).
   * - DR-3
     - PFD enable retimed on P0's falling edge opens after P16(k), so the first comparison pairs the
       wrong edges and the loop runs to the fast clamp
     - serious
     - Enable retimed on P0's rising edge; preset of 0.9 to 1.1 ns
     - ``benches/cells/pfd.sp``: the first-cut PFD opens 352 / 493 / 255 ps after P0 at tt / ss_hot / ff_cold.
       The ``dll`` bench (``benches/dll.py``) runs the closed DLL from the IP's own preset; presets
       of 0.80 to 1.20 ns at three corners are not run yet and stay on the open list. In the CI run
       the ``loop`` bench's first error after the release had the right sign and the loop held lock
       at tt and ff_cold.
   * - DR-4
     - Lock sampler blind (P1 at P0) and inside the flop aperture in true lock, so the sequencer
       never locks or accepts a line at the fast clamp
     - serious
     - Flags for a line more than two taps slow or fast, with 30 ps from threshold to aperture
     - ``benches/cells/lock_detect.sp`` (with the redesigned PFD driving up and dn) read every line
       from clamp to clamp correctly at the three corners (0.55, 0.8, 0.85, 0.97, 1.0, 1.03, 1.15,
       1.2 and 1.45 ns), after the first circuit read the slow clamp as fast at ss_hot. Thresholds
       +81.5 / -71.8 ps at ss_hot, +59.1 / -50.3 ps at tt and +45.4 / -33.7 ps at ff_cold
       (``lock_detect_threshold.sp``). These decks were not rerun with the first-cut PFD that the
       loop keeps. The ``logic`` bench's case with the line at a clamp presets again and does not
       declare lock (passed in the CI run).
   * - DR-5
     - An 8 ns relaunch ORed with ck masks the next ck, or toggles twice
     - serious
     - 100 to 150 ps one-shot on relaunch's rising edge inside clock_ff
     - ``benches/cells/clock_ff_timing.sp``: one-shot 116 / 169 / 85 ps at tt / ss_hot / ff_cold,
       outside 100 to 150 ps at the two extremes (open). The ``ctrl`` and ``loop`` benches relaunch
       from a kit flop on a 125 MHz clock; in the CI run the controller kept running after the
       relaunch at every corner and tile supply, and the tt loop's periods before the droop were all
       64 taps (period_ns 4.0000).
   * - DR-6
     - P0's converter carries the PFD, two sampler clocks and the retime flop, so it is about 8 ps
       late and the wrap interval is 5.6 ps short
     - serious
     - Equal first-stage loads on every converter; extra clock loads behind the second stage (aux)
     - The ``dll`` bench at tt without mismatch prints each converter's delay: P0's first stage 97.9
       ps against 94.8 to 95.1 ps for P1 to P16, because its inv_2 dummy loads more than one sampler
       and one mux leg (open). The loop's wrap interval is inside phase_interval: 7.08 ps at tt and
       7.17 ps at ff_cold in the CI run. On the drawn line every tap is the same cell in the same
       orientation, and each phase net P0 to P16 extracts to the same 7.83 fF (p) and 8.39 fF (n),
       1.59 fF of it across the pair (``signoff run signoff/cml_line.toml``, commit 0b79768). The
       ``taps`` bench on the extracted line, each tap loaded by its converter, gives
       interval_err_ps 0.557, 0.594 and 0.513 ps at tt, ss_hot and ff_cold, with P15 to P16 about
       0.4 ps longer than the rest (``signoff sim signoff/cml_line.toml taps``, commit 958f441).
   * - DR-7
     - A fixed-resistor load cannot follow the tail current, so the line misses 0.8 ns at ss_hot and
       1.25 ns at ff_cold
     - serious
     - Constant-swing PMOS loads set by a swing replica, delay times current constant within 10%
     - ``benches/cells/cml_cell.sp`` at tt: delay times current 8.66 to 10.25 fC from 100 to 250 uA
       (within 8.4%, first cut; not rerun on the 22u shunt). ``line`` bench in the CI run: 0.648 to
       1.412 ns at tt, 0.610 to 1.304 ns at ff_cold and 0.921 to 1.483 ns at ss_hot, with every
       window's bias within 1% and the control stopped. The ss_hot short end misses 0.8 ns (open,
       line_delay_min). On the extracted line the ``taps`` bench needs 191.4, 236.95 and 164.54 uA
       for a 1 ns line at tt, ss_hot and ff_cold, 2.3 to 2.8% more than the schematic with its wire
       estimates (187, 233 and 160 uA), and the ``line`` bench gives 0.5777 to 1.3830 ns at tt,
       0.7545 to 1.4263 ns at ss_hot and 0.5660 to 1.3553 ns at ff_cold (commit 9910304), so the
       cell law holds with the wiring and every line row keeps its margin.
   * - DR-8
     - With an rppd-set transconductance the bandwidth leaves 15 to 25 MHz at ff_cold
     - serious
     - V-to-I transconductance from a constant-gm bias whose resistor is a switched cap_cmim
     - ``model`` bench in the CI run, with the first-cut PFD and pump: bw_mhz 16.8 at tt and 19.7 at
       ff_cold, inside 15 to 25 MHz, with K_line, Icp and C_F printed beside it. At ss_hot the bench
       stops at its line sweep, whose top control of 0.9 V gives 1.019 ns (open). With the
       redesigned PFD (gain near zero 1.7) the same bench had given 41.2 MHz at tt. The fault
       model_filter_cap (C_F at half its size) moves bw_mhz to 34.6 MHz at tt (model bench by hand
       on a patched copy).
   * - DR-9
     - The full loop costs 33 to 45 CPU-minutes a corner, 180 to 230 for the whole run
     - serious
     - Loop from a preset near T with the droop and step in one run; the two-run form where a corner
       would exceed 30 minutes
     - CPU minutes of each bench and corner from the CI run are in the README, about 250 for the whole run, faults included. The loop starts from
       the IP's operating point now and costs 21.1 CPU-minutes at tt and 21.7 at ff_cold, with the
       model's search and its confirming controller runs, over its 20-minute share; the ctrl bench
       costs 11 to 16 a run for nine runs. The ``dll`` bench (12.7 CPU-minutes a run) is not in the
       sign-off configuration, because its ten samples would take most of the 200-minute budget.
   * - DR-10
     - The watchdog fires during calibration and puts a second edge in flight; a constant clk_pre
       aliases; the rate check trips on a legitimate supply ramp
     - serious
     - pulse_gen accepts only the edge that Q launched; watchdog held clear while run is low; no
       rate check
     - pulse_gen accepts only the edge that Q launched, in the transistor controller. The ``logic``
       bench in the CI run passed its cases for calibration to 4 ns with one relaunch per step and
       counts equal to the model's, a calibration at 0.9 V followed by a ramp to 1.26 V with no
       restart, and the watchdog held clear while run is low. A second edge injected at 250 MHz is
       not a case yet, because the plant models a single edge chain.
   * - R2-1
     - A relaunch that is itself lost leaves the watchdog held clear for good, because it waits for a
       clk_pre edge that never comes
     - serious
     - The watchdog restarts its count after each relaunch and relaunches again when it expires
     - The ``logic`` bench's case of a lost relaunch, retried by the watchdog, passed in the CI run
       (``rtl/clockgen_watchdog.sv``).
   * - R2-2
     - A timeout of 8 taps on tp can end tp before a late ck at ss_hot, losing the toggle
     - serious
     - Timeout of at least 12 taps at every corner; tp swept across one tap in ctrl
     - pulse_gen now ends tp on ck, with its timeout kept as a backstop
       (``benches/cells/pulse_gen_timeout.sp`` measures ck to tp's fall; not rerun on the new
       circuit). The ``ctrl`` bench's tile-supply staircase moves the sample across more than a tap
       at n = 24: no lost pulse at tt and ff_cold in the CI run, and late samplers at ss_hot (DR-1).
   * - R2-3
     - Calibration forces Q low at an arbitrary instant and clocks the tile with every trial code
     - serious
     - An enable on clock_buf that changes only while Q is low and is set only in the run state
     - clock_buf has an enable retimed on Q's falling edge (``benches/cells/clock_buf.sp``). The
       logic lowers tile_en before run, and the ``logic`` bench's planned stop gave no runt pulse in
       the CI run.
   * - B-1
     - The loop's code gave 4.250 ns (68 taps), not 250 MHz
     - serious
     - The loop bench takes the model's search, confirms it on the transistor controller and moves
       the target by whole taps; it uses the middle of the codes that the model gives the period
     - ``loop`` bench in the CI run: period_ns 4.0000 at tt and 4.0002 at ff_cold (row
       output_period).
   * - B-2
     - held_cycles counted from time zero and counted list entries
     - serious
     - Count from the preset's fall, first error outside the window, correction of the right sign, a
       missing P0 or P16 ends the count
     - ``tests/test_measure.py`` and ``tests/test_loop.py``: a 10 ps preset with a dead pump, every
       third P16 missing and a correction of the wrong sign fail; an exponential settle counts
       exactly.
   * - B-3
     - interval_errors took the worst of the means and skipped broken chains
     - serious
     - Worst single interval, mean-based figure printed beside it, a broken chain fails
     - ``tests/test_measure.py``: a 12 ps skew in one cycle of four gives 12 ps, a missing edge
       fails.
   * - B-4
     - The line bench could report a range before its bias settled or its control stopped
     - serious
     - Fail unless vbn and vtail are within 1% in every window and vctl moves less than 2 mV
     - ``tests/test_line.py``; ``line`` bench in the CI run at every corner, bias within 0.07% and
       vctl within 1.02 mV.
   * - B-5
     - glitches compared periods with their own mean, so a doubled or halved period counted as none
     - serious
     - Each period judged against the replica-alone delay through the half-period rule
     - ``tests/test_ctrl.py``: doubled, halved, off-grid and missing edges are counted or fail.
   * - B-6
     - average_power passed a rail with no current; parsing passed nan, truncated and repeated
       figures
     - moderate
     - Power, parse_figures and read_raw_ascii fail on each
     - ``tests/test_measure.py``, ``tests/test_spice_parsing.py`` and ``tests/test_loop.py`` (known
       droop and period).
   * - B-7
     - cml_div8 and dll held devices of their own; benches took design options under sign-off
     - moderate
     - Devices moved into the leaves div_output and dummy_load; the benches refuse --code and their
       other design options under sign-off
     - Both leaves are listed cells of ``signoff/clockgen.toml``. cml_line still holds its estimated
       wire capacitors (open).
   * - B-8
     - The results table called every unlisted row met
     - moderate
     - tools/results_table.py judges each figure against its limit and names the run of each column
     - ``tests/test_measure.py`` results-table cases; the README's table comes from the CI run.
   * - B-9
     - The loop's accuracy settings were not checked
     - moderate
     - Rerun at tt with reltol 5e-4 and a 5 ps step limit
     - The tt loop deck of the CI run of 3080297 with both settings: static error 7.751 to 8.068 ps,
       worst interval 7.078 to 7.191 ps, both under 1 ps, so the tolerances stay (design notes).
   * - B-10
     - Window means of the benches were plain means of ngspice's time points, which crowd into
       edges, so the model bench's PFD charge a cycle was weighted toward its pulses
     - serious
     - Every window mean is time-weighted with interpolated ends (``measure.time_mean``)
     - ``tests/test_measure.py``: a 10% pulse sampled 100 times more densely on its edges gives 0.1
       where the sample mean gives over 0.5. Re-reading the CI run's pump decks gives a PFD gain of
       1.191 / 0.789 / 1.235 of Icp at tt / ss_hot / ff_cold, against 0.878 / 0.245 / 0.932.
   * - B-11
     - The ctrl bench stopped when a ck found two sel lines high, so tile_span had no figure at tt
       and 0.9 V
     - moderate
     - Such an edge is left out of the delay means and counted as a glitch of its own
     - ``tests/test_ctrl.py``: a double select in a synthetic run counts one glitch and leaves the
       delay means exact; a run with no single select left fails.
   * - R-1
     - V-to-I lv pair saw 1.56 V at ff, 125 C, 1.89 V, and 1.67 V with the bias dead
     - serious
     - hv cascodes on the lv pair with gates from an rhigh divider, and a resistor bleed
     - ``benches/cells/vtoi.sp`` from -40 to 125 C, bias alive and dead: at most 1.03 V.
   * - R-2
     - Bias K = 4 device and vpre replica saw 1.41 to 1.51 V before the reference ran
     - serious
     - hv cascodes on both drains from a divider at 2/3 of VDDA
     - ``benches/cells/bias.sp`` with the clock held, -40 to 125 C: at most 0.87 V.
   * - R-3
     - The pump's start-up never let go at tt and ff_cold
     - serious
     - A kick inverter sensing pref lets go at every corner (``pump.sp``), with PFD drivers skewed so
       that each pump's switches hand over while both conduct
     - ``pump.sp``: kick current under 1 nA and 0.994 to 0.997 of the operating current 100 ns after a
       dead start at the three corners. ``pfd_balance.sp``: -2.8 to +2.0 ps at tt, but +12.9 ps at
       0.75 V at ss_hot (open). The model bench's PFD gain of 0.25 at ss_hot was a bench error
       (B-10); with time-weighted means it is 0.853 at the 0.758 V lock.
   * - R-4
     - Pump mismatch 3.5% at VDDL 1.14 V at ss_hot
     - serious
     - Keep lock inside the pump's window, or equalise the pump
     - ``pump.sp``: within 1% over 0.45 to 0.75 V at ss_hot (+2.92% at 0.35 V, -3.24% at 0.85 V).
       The wider cell load moved the ss_hot lock from 0.81 to 0.76 V (model bench). An UP equaliser
       gave +0.27 to -0.50% over 0.40 to 0.90 V and settled the ss_hot loop at +1.4 ps, but its
       start-up pulled the line bench's preset to 0.79 ns at tt, so it was set back (design notes
       'UP equaliser, set back'). Open.
   * - R-5
     - Bias switches charged the capacitors to 82% in a phase at ss_hot
     - serious
     - Buffered phases and 8u switches
     - ``bias.sp``: charge fraction 0.983 and Gm 245 uA/V at ss_hot (199 before); its 1% check still
       fails (open).
   * - R-6
     - Slow-cold crossing: div2 tails at 58 mV, converter tail at 57 mV, cmos2cml common node at
       0.15 V
     - serious
     - Divider followers shifted by a resistor divider; cmos2cml with a wider pair and an lv tail
     - ``cml_div8.sp`` at -40 C: tails 261 to 290 mV. ``cmos2cml.sp``: tail Vds 0.254 V against
       0.124 V saturation. Converter: tail at 20 mV and 144 ps (open).
   * - R-7
     - Design decks still used the 5u tail unit
     - moderate
     - Decks brought up to the 20u/1u unit
     - vtoi, bias, cmos2cml, cml_line and pump decks rerun; ``cml_cell.sp`` not rerun.
   * - R-8
     - Ratios against their comments (pump k, C_F, drain voltages)
     - moderate
     - Comments made true from simulation
     - C_F 1.68 pF at tt (``loop_filter.sp``); vtoi drains 0.61 to 0.84 V; pump k 0.73 to 0.78
       against 4/5 (open).
   * - R-9
     - Swing replica and V-to-I poles near the loop bandwidth
     - serious
     - Poles pushed to at least 100 MHz
     - ``vtoi.sp`` AC: 138.5 / 169.7 / 199.0 MHz at ss_hot / tt / ff_cold. The swing loop, at
       47.9 MHz at ss_hot before, is 108.1 / 202.2 / 278.2 MHz with a 1:2.5 mirror of 0.5u devices,
       with 2.30 dB of peaking at ff_cold (``cml_line.sp`` AC). The line still follows a
       control step three to five reference cycles late (line sweep of the model bench), so the
       model carries the measured step response, and the loop bench compares it with the
       transistors on a 100 ps reference step (model_agreement, ``tests/test_loop.py``).
   * - F-1
     - Planted faults: the swing replica's reference moved one tap (swing_tap), C_F drawn at half
       its length (model_filter_cap), and a Gray-decode bit swapped in the logic (logic_gray_decode)
     - test
     - Each is a patch in ``tests/faults/`` that sign-off applies to a copy
     - swing_tap is aimed at preset_delay. With the line bench that widens its window for a slow
       line, a patched copy gave presets of 1.472, 1.474 and 1.580 ns at tt, ss_hot and ff_cold
       against the row's 1.2 ns in the CI run of 595f167, so it is caught; the patch was remade on
       the new swing replica. logic_gray_decode is caught by logic_failures (3 cases fail).
       model_filter_cap gives 36.393 MHz at tt against 17.501 MHz clean (model bench by hand on a
       patched copy), but dll_bandwidth fails at ss_hot without the fault (9.506 MHz), so sign-off
       cannot judge the catch and the fault stands on the open list.
   * - S-1
     - One bench served its ngspice runs to another and to a fault's rerun, and the run key read a
       ``$`` comment's last word as a subcircuit name, so a patched C_F with a comment beside it
       hashed equal to the clean one
     - serious
     - The run store is gone and every bench makes every run it reads. The CPU is paid back with
       line sweeps from an operating point, replica windows sized per code, the loop's search
       reusing its own controller run at the same code, and the phase step moved into the wait for
       tile_en
     - ``tests/test_netlist.py`` covers the subcircuit closure that the design decks still use.
       CPU of every run in the README's table from the CI run.
   * - S-2
     - At ss_hot and ff_cold the IP's preset landed inside the lock window, so no acquisition was
       shown and seven rows had no figure there
     - serious
     - A bench current source gives the filter the charge of a start error after the release
       (+150 ps at tt and ff_cold, -180 ps at ss_hot from the bench's own line sweep). The largest
       error that follows must have the asked sign and at least 100 ps, and the lock and the
       static error and interval windows count from it
     - ``tests/test_loop.py``: a start error under 100 ps, one of the wrong sign, a preset released
       after the charge, a lock after the window's start and a dead pump each fail the settling
       run, and a power window without tile_en fails the lock run. The loop bench by hand at each
       corner (benches of a3c7ced) started from +164.9, -119.9 and +150.0 ps at tt, ss_hot and
       ff_cold and held 43, 27 and 42 cycles before the droop, so every closed-loop row has a
       figure at every corner.
   * - S-3
     - The loop and dll benches took preset, pfd_en, run and relaunch from flopped bench sources,
       and the logic's reset sequence would have grown a loop run to about 360 ns
     - serious
     - A sequence register with preset_cycles and lock_samples (reset values 8 and 16, shortest 2
       and 4, smaller writes clamped); the d_cosim wrapper writes the shortest settings, and both
       benches take every control from the RTL
     - Logic bench case shortest_sequence, and the cosim demo deck at tt (preset after 4 edges,
       run 8 edges after pfd_en). In the loop runs the logic released the preset at 23.1 ns at tt
       and 31.3 ns at ss_hot and raised run about 75 ns after the lock detector's flags cleared.
   * - S-4
     - The dll bench was outside sign-off, so phase_interval_mismatch had no figure
     - serious
     - dll in sign-off with its ten fixed-seed samples at tt, from an operating point and the IP's
       preset, with the logic in it; presets of 0.8 and 1.2 ns at three corners as ``make
       dll-presets``
     - ``tests/test_dll.py``. In the CI run of 6689bc4 the ten samples gave 8.48 to 13.45 ps (open).
       ``make dll-presets`` at tt: right sign on the first comparison
       from 0.80 and 1.20 ns, but the logic presets the line again 32 ns after each release
       (``doc/dll_presets.rst``, open item dll_bench).
   * - S-5
     - ctrl's period_max_ns was a mean of one or two periods, and the 1.2 V glitch count was judged
       by no row
     - moderate
     - Every period of the code-0 and top-code runs at 1.2 V must be one the replica allows; the
       1.2 V middle codes run beside 0.9 V and their glitches count in tile_span
     - ``tests/test_ctrl.py``: a doubled or halved period, a missing edge, an extra edge and a double
       select each fail the strict runs; the ends of the range count them as glitches.
   * - S-6
     - The model's pump offset had the sign of a charge out of vctl, so its static error was
       mirrored (-17 ps at ss_hot against +11 ps on transistors)
     - moderate
     - The offset is -K_line·Q/C_F
     - ``tests/test_model.py``: a DC current into vctl gives a negative static error. Model bench at
       ss_hot: +17.25 ps.
   * - S-7
     - bw_mhz used the first-order formula while the line follows a control step three to ten cycles
       late
     - serious
     - bw_mhz is the -3 dB point of the model's closed-loop response with the measured line
       response, with its peaking printed
     - ``tests/test_model.py``: a first-order model gives the formula, a doubled beta a higher
       bandwidth, a late line the higher figure. CI run of 6689bc4: 38.865, 15.946 and 49.959 MHz
       at tt, ss_hot and ff_cold, so tt and ff_cold miss the row (open).
   * - S-8
     - model_err_pct compared decay factors after each tail's peak, and the line's response came
       from 0.15 V steps averaged over the range
     - moderate
     - beta_transistors is fitted by least squares in the model's recursion with the line's
       response, measured with 20 mV steps at the lock point
     - ``tests/test_loop.py``: the loop's own beta agrees, doubled and halved betas give 50% and
       100%, a wrong-sign correction and a missing cycle fail. In the settling runs of the CI run of
       6689bc4: 26.31, 13.60 and 12.78% at tt, ss_hot and ff_cold (open at tt).
   * - S-9
     - The jitter decks held vtail and vpl with ideal sources and left out the CMOS stages
     - moderate
     - Kicks and ``.noise`` on the real bias chain, with cmos2cml, edge_mux, clock_ff and clock_buf
       (its enable held) on the path, and each source's share printed
     - ``tests/test_jitter.py``. Model bench in the CI run of 6689bc4: 2.194, 1.594 and 2.345 ps at
       tt, ss_hot and ff_cold (met), with the swing replica, the V-to-I and the cells carrying most
       of it.
   * - S-10
     - The watchdog saw one activity toggle a clk_pre period, which at 0.9 V and the top code at
       ss_hot is longer than its 48 ns threshold
     - serious
     - A toggle on each clk_pre edge
     - Logic bench case lost_pulse_ss_hot_low_supply with the stored ss_hot fit: restore in 63.1 ns.
   * - S-11
     - The search's last step compared a code with the next, which usually share a count, so 207 of
       542 typical targets ended off the best code
     - moderate
     - A walk to the first count not above the target, keeping the nearer; a disturbed window is
       measured again
     - ``tests/test_search.py`` against a brute-force best code for every target at typical;
       logic bench case calibrate_off_grid (targets 373 and 380). At ss_hot 76 of 558 targets still
       miss, because the replica is not monotonic there (open item replica_monotonic).
   * - S-12
     - An abort in the middle of a count window left clk_pre's copy of the window high
     - moderate
     - The copy is cleared while the search is idle and in each trial's stop step
     - Logic bench case abort_mid_window.
   * - S-13
     - doc/logic.rst and doc/model.rst quoted stale figures
     - minor
     - Figures taken from named runs, or dropped
     - Both documents name the run behind each figure.
   * - S-14
     - Five near-copies of the controller core deck and one converter mismatch deck per corner
       with the kit's path written out
     - minor
     - One core deck and one mismatch deck, with corner, seed and case from ``benches/cellsim.py``
       and the kit found under $PDK_ROOT
     - Each new deck gave the figures of the decks it replaced at tt, to the printed digit.
   * - S-15
     - The closed loop of the whole IP took 51 to 62 CPU-minutes a corner, and the clean-clone CI
       run of 6e74903 took 86 minutes on 8 cores
     - serious
     - The loop bench takes the specification's two-run form: a settling run of the DLL with the
       logic, from the start error through lock and the phase step, and a lock run of the whole IP
       started from the settled control. The block runs go side by side, and the line bench starts
       from its operating point
     - ``tests/test_loop.py``: the lock run fails when it leaves the lock window about the settled
       error, starts on the wrong side, does not correct, corrects away, moves its control the
       wrong way, raises a lock detector flag, misses a cycle or is never enabled, and the row
       takes the worse interval of the two runs. In the CI run of 6689bc4 the loop bench took
       34.1, 41.5 and 39.0 CPU-minutes at tt, ss_hot and ff_cold, every closed-loop row has a
       figure at every corner, and the whole run took 56.6 minutes against the plan's 45 (open
       item ci_time).
   * - DR-11
     - A diode-copy feed-forward of the cell load's bias does not hold the swing (221 to 473 mV over
       100 to 250 uA at tt), and the line's delay follows a control step only three to five reference
       cycles late, so the loop is not the first-order loop its beta describes
     - serious
     - Keep the swing loop and make it settle within about 2 ns at ss_hot and ff_cold: a 10u/0.5u
       tail unit, one V-to-I diode and a faster swing amplifier whose tail follows vtail
     - The model bench's 20 mV steps at the lock point, in the clean-clone CI run of c8e38cb: 0.606,
       0.375 and 0.877 of the settled change by cycle 2 at tt, ss_hot and ff_cold (0.066, 0.125 and
       0.149 in the run of 6689bc4), peaks of 1.070, 1.015 and 1.141. No corner reaches 0.9, and ff_cold overshoots by 14%
       against 10% (open item line_response). ``line`` bench range and preset held at every corner.
   * - DR-12
     - With Icp and K_line held equal, beta still moves with the PFD's gain over C_F, a 1.76 : 1
       spread against the window's 1.61 : 1
     - serious
     - PFD and pump gain 1 within 5% at every corner first, Icp that tracks C_F, V-to-I gain
       restored at ss_hot
     - The model bench prints K_line, Gm, the PFD's gain, Icp, C_F and beta at each corner. The
       pump's dummy now sits within 2.3 mV of vctl, and the PFD and pump gain is 1.409, 1.313 and
       1.444 at tt, ss_hot and ff_cold (clean-clone CI run of c8e38cb), so the spread is 1.10 : 1
       from the PFD, but the V-to-I's gain over C_F still spreads 1.64 : 1, and beta from the
       blocks is 0.1372, 0.0974 and 0.1677 (open items pfd_gain and dll_bandwidth).
   * - DR-13
     - A one-gate PFD reset repeats a measured limit cycle (small-error gain of 1.7 to 1.8)
     - serious
     - Keep the present reset and budget the overlap from the pump's match; PFD gain at 5 ps within
       15% of its gain at 100 ps
     - ``benches/cells/pfd_gain.sp`` at three corners: the gain at 5 ps is 1.21, 1.27 and 1.33 times
       the gain at 100 ps at ss_hot, tt and ff_cold (open item pfd_gain). Two output gatings that
       would have made the turn-off independent of the pulse width gave a dead zone or a ratio of
       1.38. ``loop.spe_ps`` in the settling run of the clean-clone CI run of c8e38cb: 0.645, 0.951
       and 4.887 ps at tt, ss_hot and ff_cold, with the present reset.
   * - DR-14
     - The first-order bandwidth understates the loop with the line's measured response (31.9,
       13.7 and 62.2 MHz against 17.5, 9.5 and 23.1 MHz), so the bandwidth window and the first
       beta window contradict each other
     - serious
     - The bandwidth from the model's closed-loop response with the line's measured step response,
       and beta's target derived from it at each corner
     - ``model.bw_mhz`` from the closed loop, with its peaking and the first-order figure beside it.
       With the new line, 15 to 25 MHz needs beta of 0.073 to 0.104, 0.070 to 0.098 and 0.075 to
       0.108 at tt, ss_hot and ff_cold. In the clean-clone CI run of c8e38cb the model gives 40.919,
       24.889 and 55.956 MHz, and the transistors' step tails 21.0, 12.4 and 29.8 MHz (open items
       dll_bandwidth and model_agreement).
   * - DR-15
     - Ten dll samples, the logic's start-up and a larger start error would take about 384
       CPU-minutes in all and about 60 a loop corner
     - serious
     - preset_cycles and lock_samples at their shortest in the loop run, a dll sample from an
       operating point, and the specification's two-run form for the loop
     - The README's CPU table from one whole sign-off run. In the CI run of 6689bc4 a loop corner
       took 34.1 to 41.5 CPU-minutes and the whole run 56.6 minutes (open item ci_time).
   * - DR-16
     - A behavioural settling run would leave the transistor figures without a settled start: the
       44 ns lock run alone starts 8 ps from the settled control and would carry 1.9 to 3.1 ps of it
       into the static error at ss_hot
     - serious
     - The DLL's settling run stays on transistors, and its CPU comes from a smaller start error
       and cheaper block runs
     - The settling run at every corner with start errors of 100 to 120 ps and a check that the
       phase step comes within 1 ps of the settled error (``tests/test_loop.py``). In the two-core CI run of cf94ae2 the settling runs start
       from +116.4, -116.3 and +106.9 ps and give spe_ps 1.352, 3.376 and 2.388 ps at tt, ss_hot
       and ff_cold
   * - DR-17
     - The CPU budget did not add up: about 260 CPU-minutes before the loop, the logic or the flow,
       so at least 130 minutes on two cores against CI's 120
     - serious
     - An allocation for every bench and fault that sums to 200 CPU-minutes, each cut recorded in
       the design notes with its figures before and after
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of cf94ae2 with an empty HOME: 100.8
       minutes, and 196.3 CPU-minutes printed by its benches and faults against 200, with the
       loop bench, the dll bench and the faults over their shares (README CPU table, open item
       ci_time)
   * - DR-18
     - A divider held by the preset stops the logic's clock, so reset never ends and the preset never
       falls
     - serious
     - Withdrawn. The dll bench breaks the divider's symmetry in the operating point alone: a
       shunted operating point whose node voltages, less the divider's, hold the figure run by
       ``.ic``, with no shunt in that run
     - ``benches/dll.py`` fails when the figure deck or its ``.spiceinit`` names a shunt, and
       ``tests/test_start_point.py`` covers the start. In the two-core CI run of cf94ae2
       every sample found its operating point with no shunt in its figure run
   * - DR-19
     - The 85% tracking target is out of reach with the decode's look-ahead of six taps
     - serious
     - The tracking row is held to 0.65 at the 250 MHz code at every corner
     - Not built yet (open item tracking_row)
   * - DR-20
     - A 1.1 ps converter share breaks the interval budget at ss_hot (11.2 ps against 10)
     - serious
     - The converter share follows from the budget at the worst corner: 0.85 ps with 4.5 ps of
       static error, 1.5 ps once the static error is within 1.5 ps at every corner
     - phase_interval_mismatch over ten samples in the two-core run of 92724bb: 5.74 to
       16.07 ps, samples 2, 5 and 10 over 10 ps (open item, design notes 'phase_interval_mismatch'). The budget's sum with the
       converters' table is not printed yet (open item interval_budget)
   * - DR-21
     - Logic power from the routed report would be shared between benches
     - moderate
     - The bench that gives power estimates the logic at tt itself, labelled as an estimate
     - Not built yet (open item logic_power)
   * - DR-22
     - At 125 C, tt and ff, the longest delay was 1.05 to 1.23 ns: the floor doubled with the bias unit
     - serious
     - Floor of bias units and an lv Vgs across an rppd
     - ``make crossings`` on f2deca3: 1.284 to 1.471 ns at all twelve crossings
   * - CI-1
     - The whole CI run cost about 415 CPU-minutes and 78 minutes on eight cores (4995182)
     - serious
     - Shorter settling starts, cheaper line, model and controller runs, a two-step start for the
       mismatch samples and a fast logic bench; the README's CPU table sets each part beside its
       allocation
     - The two-core run of cf94ae2: 100.8 minutes against 110 and 196.3 CPU-minutes against 200,
       ending SIGNOFF FAIL on droop_later at ss_hot, which the new P0 dummy moved from 83.37 to
       151.70 ps and which was not yet on the open list. ``taskset -c 0,1 bash .ci/run`` on a clean
       clone of 92724bb with an empty HOME, with the shorter line step run: 99.7 minutes and 196.3
       CPU-minutes (195.4 printed by the benches and faults, 0.4 by the tests), ending SIGNOFF OPEN
       with every logic row measured. With the drawn line's configuration, the two-core run of
       0a15a45: 89.9 minutes and 175.6 CPU-minutes, ending SIGNOFF OPEN for both configurations.
       The README's CPU table is from that run
   * - CI-2
     - The logic bench ran into its 5-minute time-out under load, so the logic rows had no value
     - serious
     - An event-driven plant: 10.8 s and 5.4 s of CPU on a shared core against 2 min 17.5 s and
       68.7 s, every case's record unchanged; every bench's time-out at least three times its run
       time on two cores
     - ``benches/logic.py`` and ``tests/logic``. In the two-core CI run of cf94ae2 the logic bench
       took 0.1 CPU-minutes and gave every logic row. Its longest runs there, from each run
       folder's first file to its log's last write, were loop 28.1, model 13.2 (a fault's rerun),
       line 7.7, dll 5.7, ctrl 4.0 and logic 0.2 minutes, against time-outs of 100, 45, 25, 40, 30
       and 5 minutes. In the two-core run of 92724bb, timed from each run's command file to its
       log's last write, the longest were loop 24.4, model 12.6 and line 11.2 minutes (both in fault
       reruns, three faults at once on two cores), dll 6.3, ctrl 4.7 and logic 0.2; the line's
       time-out went from 25 to 35 minutes
   * - CI-3
     - Mismatch samples found no operating point and each burnt the dll bench's time-out
     - serious
     - The shunted start held by ``.ic`` (DR-18), and 40 ns from the release to the window
     - In the two-core CI run of cf94ae2 all ten samples started, in 3.3 to 5.4 CPU-minutes each.
       Samples 5 and 8 failed their settling checks 30 ns after the release, and gave 11.291 and
       9.340 ps with 40 ns by hand. In the two-core run of 92724bb every sample gave its figure, in
       3.8 to 5.8 CPU-minutes (45.0 in all); nine started from the 2 uS shunt and one from 10 uS,
       and samples 5 and 8 gave 11.291 and 9.340 ps as by hand
   * - CI-4
     - The sequencer preset the line again 32 ns after every release from 0.8 or 1.2 ns, because
       it counted two synchronised samples from before the release
     - serious
     - Counting starts after the synchroniser's depth past pfd_en
     - The logic bench's case ``acquire_from_preset_end`` fails on the old count and passes on the
       new one. ``make dll-presets`` on cf94ae2: no second preset in any run, and ss_hot from
       0.8 ns held lock for 13 cycles by the end of its window against 20 (open item dll_bench)
   * - CI-5
     - 2.1 ps of ff_cold's static error lay between the PFD inputs and the taps, from unequal loads
       on the converters of P0 and P16
     - serious
     - P0's dummy is a copy of the idle controller's sampler and mux leg
     - A pair deck puts the two converters within 0.03 ps, and the nominal dll bench at ff_cold
       within 0.29 ps of each other at the taps and the PFD inputs. spe_ps at ff_cold is 2.388 ps
       in the two-core CI run of cf94ae2, against 4.887 ps before
