Logic
=====

The logic brings the DLL to lock, picks the replica code and keeps the output running. It is
SystemVerilog under ``rtl/`` with ``clockgen_logic`` as its top, clocked by clk_logic (125 MHz
from the CML divider). One small part runs on clk_pre, the output divided by four, and counts its
edges for the calibration. Reset (``rst_n``) is asserted asynchronously and released on
clk_logic through two flops. A testbench or d_cosim deck should start rst_n high and then lower
it, because Icarus sees no negedge in a reset that is already low at time zero.

========================= ===================================================================
Module                    Contents
========================= ===================================================================
``clockgen_logic``        Top: synchronisers, register port, code register and output muxes
``clockgen_sequencer``    Preset, acquisition, lock monitor, launch and planned stop
``clockgen_search``       Replica-code search and the count window
``clockgen_edge_count``   clk_pre domain: activity toggle and windowed edge count
``clockgen_watchdog``     Relaunch of a lost output pulse, with retry
``clockgen_sync``         Two-flop synchroniser
``clockgen_reset``        Reset with synchronous release
========================= ===================================================================

Ports
-----

============ ===== ===== =======================================================================
Port         Dir   Width Use
============ ===== ===== =======================================================================
clk_logic    in    1     125 MHz logic clock
rst_n        in    1     Reset, active low
slow, fast   in    1     Lock detector flags, each through a two-flop synchroniser
clk_pre      in    1     Output divided by four (prescale4)
addr         in    3     Register address
wdata        in    16    Register write data
we           in    1     Write enable, sampled on clk_logic
rdata        out   16    Read data, registered (valid one cycle after addr)
preset       out   1     Holds the loop filter at vpre
pfd_en       out   1     Enables the PFD (retimed again on p0c inside the PFD)
run          out   1     Low holds Q low
relaunch     out   1     One clk_logic cycle wide; clock_ff makes one edge from its rising edge
tile_en      out   1     clock_buf enable, taken by the buffer only while Q is low
code         out   9     Replica code: code[3:0] fine load bank, code[8:4] coarse taps
============ ===== ===== =======================================================================

Start-up and lock
-----------------

After reset the sequencer holds preset high, pfd_en low and run low for ``preset_cycles`` cycles (8
after reset), then raises pfd_en. Lock is declared after ``lock_samples`` consecutive samples (16
after reset) with both slow and fast low. If either flag is high for 4 consecutive samples, or 256
cycles pass without lock, we preset again and count it in the ``presets`` field.

Only samples taken after the release are counted. The flags reach the sequencer through a
two-flop synchroniser, so the first two samples it sees after raising pfd_en were taken before
the PFD was enabled and still show the preset line. The sequencer drops them and counts from the
third, which the detector took 8 ns after the release. For example, a DLL started from a 0.8 ns
preset holds its flag for about 21 ns (``doc/dll_presets.rst``), so the samples at 8 and 16 ns
are flagged and the one at 24 ns is clean. Counting the two stale samples as well made four
flagged samples in a row and a second preset 32 ns after the release. With clean flags, lock is
declared ``lock_samples`` + 2 cycles after the release. Note that either
flag only means "not locked". At a clamp the lock detector can raise fast for a line that is really
slow, because both flags come from p16c, so no direction is read from them.

Both counts are fields of the ``sequence`` register. The shortest settings are a 2-cycle preset and
4 lock samples. A smaller value written is raised to the shortest, field by field, and reads back as
2 or 4. A closed-loop run uses the shortest settings to save simulated time. The d_cosim wrapper
(``benches/cosim_top.sv``) writes them on the logic's first edge out of reset, before the code and
the control register, so even the first preset is 2 cycles long. Because acquisition still times out
after 256 cycles, a ``lock_samples`` near 255 leaves no room for a flagged sample.

Once locked, the same 4-sample rule watches for loss of lock in every later state. A loss sets
the sticky ``lost`` bit, counts in ``lost_count``, stops the output as below and presets again.
After it locks again the output is restarted without help from software.

Running and stopping the output
-------------------------------

With lock and ``run_enable`` set, the sequencer loads the code register into ``code``, waits two
cycles for the replica to drain, raises run and then pulses relaunch. tile_en is set once the
watchdog has seen the first clk_pre edge, so the tile is only clocked by an output that is known
to run. The code output changes only while run is low.

A stop (``run_enable`` cleared, a calibration request, or loss of lock) clears tile_en first and
lowers run three cycles later. clock_buf takes a new enable only while Q is low, so the buffer
has closed before run forces Q low, and the tile sees no runt pulse, wherever the output period is
shorter than those 24 ns. The ss_hot model gives 14.6 ns at the top code and 0.9 V, but the model's
period there is short of the transistors': the transistor controller already runs the top code at
13.3127 ns at ss_hot and a 1.2 V tile supply (period_long, two-core CI run of 92724bb), and its
period grows as the tile supply falls. At the top code, 0.9 V and ss_hot the 24 ns wait therefore
has little margin over one output period.

Calibration
-----------

Writing the ``calibrate`` bit starts the replica-code search as soon as the sequencer is locked,
after a planned stop if the output was running. tile_en stays low for the whole search, so trial
codes never clock the tile. Each trial stops the output, loads the trial code a cycle later, waits
two cycles, raises run, relaunches and waits four cycles. A window of 1024 clk_logic cycles
(8.192 µs) is then opened. The window reaches clk_pre through a two-flop synchroniser, and
clk_pre edges are counted while the synchronised copy is high, so opening and closing see the
same delay. The count is Gray-coded in the clk_pre domain and crosses back after the window has
closed and the clk_pre copy of the window has been seen low again. If that copy never went high,
clk_pre was dead and the trial counts zero.

clk_pre stops whenever run is low, so it cannot clear its own copy of the window after a search is
aborted in the middle of a window (loss of lock). The search therefore drives ``clear``, which
resets the copy asynchronously. It is asserted while the search is idle and in the stop step of
every trial, and released when the trial code is loaded. It is released only with the window
low, which is also the value the cleared flops hold, so the release needs no timing against
clk_pre. Without it a stale high copy would carry the old count into the next window whenever
clk_pre is too slow to clear it between the relaunch and that window, which happens at long
periods.

The count falls as the code rises. For example, a 4 ns period gives 8192 ns / (4 × 4 ns) = 512
edges, so the target count for 4 ns is 512, which is the reset value of ``target``. The search
runs in the same steps as ``model.search``:

1. The five coarse bits are found by binary search with the fine bank at mid-range (code[3:0] =
   8). A bit is kept when the count is still at or above the target.
2. The four fine bits are found the same way with the coarse bits fixed.
3. The resulting code is measured again. If it is below the target, or it is the top code and
   still above the target, the search fails. If it equals the target, the search ends there.
4. Otherwise we step up one code at a time until a count is not above the target. The code before
   that step and the code it reached are compared by their distance from the target, and the
   nearer one is kept (the lower count only when it is strictly nearer).

Step 4 walks because neighbouring codes often share a count. A period is a whole number of taps, so
runs of neighbouring codes count the same, and because the fine bank spans about 1.5 coarse taps the
count rises again where the coarse bits step. For example, with the typical model at 1.2 V, codes
376 to 391 all count 381 and code 392 counts 372. For a target of 373 the binary search ends at code
383 with 381, and code 384 also gives 381. Comparing only with the next code would keep a count 8
away, and the walk reaches code 392 at 1 away. ``tests/test_search.py`` checks every target between
the counts of the top code and code 0 against the best of all 512 codes, with the typical model at
1.2 and 0.9 V.

A search takes 10 windows when step 3 meets the target and up to about 20 when the walk crosses a
shared count, so about 82 to 165 µs. The chosen code is written to the code register in both
cases, so a failed search leaves the nearest code. A failure sets ``cal_fail`` and run stays low,
unless ``run_on_fail`` is set.

A window in which the watchdog relaunched the output has lost edges, and so has one that clk_pre
did not close within 32 cycles (closing takes two clk_pre periods and the synchroniser, up to
133 ns at the top code, 0.9 V and ss_hot). Such a trial is measured again with the same code.
After four such windows in a row the output is taken as broken and the search ends with
``cal_fail``, that trial's code and a count of 0. ``model.search`` does the same when its count
function gives None for a window.

Watchdog
--------

Every rising edge of clk_pre toggles one flop in the clk_pre domain and every falling edge
toggles another. Both toggles are synchronised into clk_logic, and a change of either counts as
activity. Neither can alias, because clk_pre is at most 100 MHz and so each toggles at most once
per logic cycle. Even the 125 MHz clk_pre of two edges in flight at 250 MHz changes each toggle on
every logic cycle.

With no activity for ``threshold`` cycles (6 by default) the watchdog pulses relaunch and counts it
in ``relaunches``. Counting both edges keeps the longest quiet time of a running output at one
clk_pre half period. At the top code, 0.9 V and ss_hot the model gives a 14.6 ns output period, so
clk_pre has a 58.5 ns period. A rising-edge toggle alone would then be quiet for longer than the 48
ns threshold and the watchdog would relaunch a running output, giving tile_clk a runt. With both
edges the quiet time in the model is 29.3 ns plus up to one cycle of sampling. The model's period
at 0.9 V is short of the transistors' (above, under Running and stopping the output), so on
transistors that half period is longer, and the default threshold holds with little margin at the
top code, 0.9 V and ss_hot. The threshold must not be set below its default of 6 cycles. The
watchdog is held clear while run is low. After any relaunch the idle rule waits for the first
clk_pre edge. If that edge does not come within twice the threshold, the relaunch itself was lost
and it is retried. There is no rate check, because the period legitimately moves by 1.4 times over
the tile supply range.

From the last clk_pre edge the relaunch leaves after at most two synchroniser cycles, the
threshold and the output flop, about 9 cycles or 72 ns at the default threshold. The loss itself
comes after that edge, so the restore time against the 100 ns row is shorter still.

Registers
---------

======= =========== ====== ========== ==================================================================
Address Name        Access Reset      Fields
======= =========== ====== ========== ==================================================================
0       control     rw     0x0001     [0] run_enable, [1] calibrate (write 1, reads 1 while pending), [2] run_on_fail
1       target      rw     512        [11:0] target count for the search
2       code        rw     0x108      [8:0] replica code used by the next launch, and the search result
3       watchdog    rw     6          [7:0] threshold in clk_logic cycles
4       status      r/w1c  0          [0] locked, [1] lost (write 1 to clear), [2] cal_busy, [3] cal_done,
                                      [4] cal_fail, [15:8] lost_count
5       events      r      0          [7:0] relaunches by the watchdog, [15:8] presets after failed acquisition
6       count       r      0          [11:0] count of the code the search kept
7       sequence    rw     0x1008     [7:0] preset_cycles (2 at least), [15:8] lock_samples (4 at least)
======= =========== ====== ========== ==================================================================

Counters saturate at 255. A code written while the output runs takes effect at the next launch, and
a new sequence setting at the next preset or acquisition. The reset values are parameters of
``clockgen_logic`` (``RESET_CODE``, ``RESET_TARGET``, ``RESET_LIMIT``, ``RESET_PRESET_CYCLES``,
``RESET_LOCK_SAMPLES``), so a closed-loop deck can run without register writes.

Clock domains
-------------

Only the edge counter runs on clk_pre. Its flops take the clk_logic reset without a synchroniser
of their own. That is safe because run is low for at least the preset time after reset, so
clk_pre has no edges when the reset is released. The crossings are:

============================ ======================= =============================================
Signal                       From, to                Scheme
============================ ======================= =============================================
slow, fast                   lock detector, logic    two flops
activity toggles (2)         clk_pre, clk_logic      two flops each; any change is an edge
window                       clk_logic, clk_pre      two flops; counting follows the copy
clear                        clk_logic, clk_pre      asynchronous reset of the window copy
window seen                  clk_pre, clk_logic      two flops; handshake for the count
count (12 bits)              clk_pre, clk_logic      Gray code, two flops, read after the handshake
============================ ======================= =============================================

Verification
------------

The logic bench (``benches/logic.py``) runs the RTL on Icarus under cocotb against the sampled
model, with ``model.params.typical()`` unless a case names ss_hot. The plant around the RTL steps
``model.dll.Dll`` eight reference cycles per logic cycle while pfd_en is high and presets it while
preset is high. It builds Q from ``model.period.Synth`` half periods while run is high, starting on
relaunch's rising edge, and divides Q by four for clk_pre. clock_buf is modelled as an enable latch
that is open while Q is low. A lost pulse is an expected Q edge that never comes, and the plant can
also drop the edge of a relaunch. Every case is bounded in simulated time and the cocotb seed is
fixed. The bench prints one ``#`` line per case and exits non-zero only when the simulation could
not run.

The plant does Python work only where something changes, because a wake-up of Python per clock
edge made the bench take minutes. clk_logic is driven by the simulator. Once a DLL step leaves the
model's state as it was, the plant sleeps until preset, pfd_en or a disturbance changes. Q is
planned ahead up to its next edge that moves clk_pre, which is all the RTL sees, and every Q edge
is still recorded at its own time. Where a case or an open clock_buf can see Q, it is stepped one
edge at a time. The watchers of the search and of the code wake on changes of the signals they
check, and the long waits of a case do too. Run on the same seed, this plant gave the same
results, trials, counts and edge counts as one that woke on every edge.

The ss_hot cases take their parameters from ``tests/cases/ss_hot_model_params.json``, the
``model_params.json`` of one model bench run at ss_hot, whose command is stored in the file. The
logic bench does not remeasure them, so the file must be made again with that command when the
controller or the line changes.

A calibration case replays the counts that the RTL measured through ``model.search`` and requires
the same trial codes, the same result and every count within one edge of the model's count.

============================ ========================================================================
Case                         Checks
============================ ========================================================================
reset_outputs                Every output known 1 ns after reset is asserted, before any clock edge,
                             and after release; the count of unknown outputs is ``reset_unknowns``
cold_start                   Preset held 8 cycles or more, lock after 16 clean samples, output period
                             equal to the model's at the reset code
lock_loss                    A line held 5 taps slow is seen as lost, tile_en falls before run, preset
                             and lock again, lost bit sticky and cleared by a write
clamped_line                 A line held at the fast clamp never locks in 600 cycles and is preset
                             again at least 10 times, then locks when released
acquire_timeout              Flags that flicker without 4 in a row preset again after 256 cycles
calibrate_4ns                Model's trials and result, one relaunch per trial, tile_en low, no
                             watchdog relaunch, then the model's period at the chosen code
calibrate_unreachable        Target for 1.5 ns: cal_fail, code 0 kept, run low for 200 cycles, then
                             run with run_on_fail
lost_pulse_nominal           200 cycles with no watchdog relaunch, then eight lost pulses at 1.2 V and
                             the reset code, each restored within 100 ns, and no runt on tile_clk
lost_pulse_low_supply        The same at 0.9 V and the top code
lost_pulse_ss_hot_low_supply The same at ss_hot, 0.9 V and the top code (14.6 ns in the model)
lost_relaunch                A lost pulse whose relaunch is also lost is retried and restored
planned_stop                 Four stops at different phases: run falls 16 ns or more after tile_en,
                             no tile_clk pulse under 0.9 of the shortest half period
registers                    Reset values, writes and reads, unused bits, read-only status and events
supply_ramp                  Search for 5 ns at 0.9 V, then the tile supply ramps to 1.26 V with no
                             watchdog relaunch and the model's period at 1.26 V
shortest_sequence            Sequence written as 2 and 4 on the first edge: preset exactly 2 cycles,
                             lock exactly 6 cycles later (2 dropped samples and 4 clean ones), reads
                             back 0x0402, output at the model's period
sequence_clamp               Written as 0 and 1: the same as above; later writes below the shortest
                             raise each field on its own
acquire_from_preset_end      Shortest sequence with a flag held 21.2 ns after the release, as the
                             DLL's from a 0.8 ns preset at tt: no second preset, lock exactly 8
                             cycles after the release, no preset counted
calibrate_off_grid           Targets 373 and 380, which no code meets: the result is a best code of
                             all 512 by the model's counts (once below the target, once above)
calibrate_lost_pulse         A pulse lost in the third window: one watchdog relaunch, that trial
                             measured again, and a best code for target 373
calibrate_dead_output        The output dies in the third window and every relaunch is lost: four
                             windows at that code, then cal_fail with that code and count 0, run low
abort_mid_window             ss_hot, 0.9 V: lock lost in the middle of a window clears clk_pre's copy
                             of the window within 4 cycles with clk_pre stopped; after relock a search
                             for 5 ns gives the model's trials and result
calibrate_longest_period     ss_hot, 0.9 V, target for 20 ns: no window measured again at a 58.5 ns
                             clk_pre, failure at the top code after 10 windows
============================ ========================================================================

Results of the logic bench run by hand with ``build/venv/bin/python benches/logic.py --folder
build/logic/bench`` (22 cases, 1004 µs simulated, about 6 s of CPU):

============== ======== ========================================================
Figure         Value    Note
============== ======== ========================================================
failures       0
cases          22
reset_unknowns 0
watchdog_ns    68.0     worst of 24 lost pulses, at 1.2 V and the reset code
============== ======== ========================================================

In that run the search for 4 ns gave code 207 with count 512 in 10 windows, and the search for
5 ns at 0.9 V gave code 205 with count 409. The unreachable 1.5 ns target failed at code 0 with
count 862. The off-grid targets 373 and 380 ended at code 392 (count 373, model 372) and code 391
(count 382, model 381) after 19 windows each. The worst restore was 67.5 ns at 0.9 V and 63.1 ns at
ss_hot and 0.9 V.

The pytest tests in ``tests/logic/test_logic.py`` cover the bench's figures and result parsing,
the stored ss_hot parameters, compile the RTL in Icarus, and synthesise it with Yosys
(``read_slang``) checking that no latch is inferred. ``tests/test_search.py`` holds the search
tests on ``model.search``. The fault ``tests/faults/logic_gray_decode.patch`` decodes each Gray bit
from the bit above it. With it applied to a copy of the tree, the eight cases that calibrate fail
(``failures = 8``).

``benches/cosim.py`` checks the start-up sequence and the register writes of the d_cosim wrapper on
a kit-driven clock in ngspice. Run at tt with ``python3 benches/cosim.py --corner tt --folder
build/logic/cosim``, preset fell at 28.3 ns, 4 clk_logic edges after the reset release (2 of reset
synchroniser and the 2-cycle preset). run rose at 108.4 ns, 10 edges after pfd_en (2 dropped
samples, 4 lock samples and 4 to launch). relaunch ran from 116.4 to 124.4 ns and tile_en rose at
148.4 ns, with the written code 0x0b5 on the code outputs. The checker requires exactly these edge
counts for the settings it is given.

The OpenROAD flow has not been run on this logic yet. The loop bench's settling run and the dll
bench take preset, pfd_en, run, relaunch and tile_en from it through d_cosim, with the shortest
sequence settings written by the wrapper.
