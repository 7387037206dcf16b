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

After reset the sequencer holds preset high, pfd_en low and run low for 8 cycles, then raises
pfd_en. Lock is declared after 16 consecutive samples with both slow and fast low. If either flag
is high for 4 consecutive samples, or 256 cycles pass without lock, we preset again and count it
in the ``presets`` field. Note that either flag only means "not locked". At a clamp the lock
detector can raise fast for a line that is really slow, because both flags come from p16c, so no
direction is read from them.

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
lowers run three cycles later. clock_buf takes a new enable only while Q is low, and 24 ns is
longer than any output period (8.1 ns at the top code and 0.9 V), so the buffer has closed before
run forces Q low and the tile never sees a runt pulse.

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

The count falls as the code rises. For example, a 4 ns period gives 8192 ns / (4 × 4 ns) = 512
edges, so the target count for 4 ns is 512, which is the reset value of ``target``. The search
runs in the same steps as ``model.search``:

1. The five coarse bits are found by binary search with the fine bank at mid-range (code[3:0] =
   8). A bit is kept when the count is still at or above the target.
2. The four fine bits are found the same way with the coarse bits fixed.
3. The resulting code is measured again. If it is below the target, or it is the top code and
   still above the target, the search fails.
4. Otherwise the next code is measured too, and the one whose count is nearer the target is kept.

That is 11 windows (about 92 µs) for a search that succeeds and 10 for one that fails at code 0.
The chosen code is written to the code register in both cases, so a failed search leaves the
nearest code. A failure sets ``cal_fail`` and run stays low, unless ``run_on_fail`` is set.

Watchdog
--------

Every rising edge of clk_pre toggles a flop in the clk_pre domain, and the toggle is synchronised
into clk_logic. Any change counts as activity. This cannot alias, because clk_pre is at most
100 MHz and so toggles at most once per logic cycle. Even the 125 MHz clk_pre of two edges in
flight at 250 MHz changes the toggle on every logic cycle.

With no activity for ``threshold`` cycles (6 by default, above the longest clk_pre half period at
a 0.9 V tile supply) the watchdog pulses relaunch and counts it in ``relaunches``. It is held
clear while run is low. After any relaunch the idle rule waits for the first clk_pre edge. If that
edge does not come within twice the threshold, the relaunch itself was lost and it is retried.
There is no rate check, because the period legitimately moves by 1.4 times over the tile supply
range.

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
======= =========== ====== ========== ==================================================================

Counters saturate at 255. A code written while the output runs takes effect at the next launch.
The reset code and target are parameters of ``clockgen_logic`` (``RESET_CODE``,
``RESET_TARGET``, ``RESET_LIMIT``), so a closed-loop deck can run without register writes.

Clock domains
-------------

Only the edge counter runs on clk_pre. Its flops take the clk_logic reset without a synchroniser
of their own. That is safe because run is low for at least the preset time after reset, so
clk_pre has no edges when the reset is released. The crossings are:

============================ ======================= =============================================
Signal                       From, to                Scheme
============================ ======================= =============================================
slow, fast                   lock detector, logic    two flops
activity toggle              clk_pre, clk_logic      two flops; any change is an edge
window                       clk_logic, clk_pre      two flops; counting follows the copy
window seen                  clk_pre, clk_logic      two flops; handshake for the count
count (12 bits)              clk_pre, clk_logic      Gray code, two flops, read after the handshake
============================ ======================= =============================================

Verification
------------

The logic bench (``benches/logic.py``) runs the RTL on Icarus under cocotb against the sampled
model (``model.params.typical()``). The plant around the RTL steps ``model.dll.Dll`` eight
reference cycles per logic cycle while pfd_en is high and presets it while preset is high. It
builds Q from ``model.period.Synth`` half periods while run is high, starting on relaunch's
rising edge, and divides Q by four for clk_pre. clock_buf is modelled as an enable latch that is
open while Q is low. A lost pulse is an expected Q edge that never comes, and the plant can also
drop the edge of a relaunch. Every case is bounded in simulated time and the cocotb seed is
fixed. The bench prints one ``#`` line per case and exits non-zero only when the simulation could
not run.

========================= ===========================================================================
Case                      Checks
========================= ===========================================================================
reset_outputs             Every output known 1 ns after reset is asserted, before any clock edge,
                          and after release; the count of unknown outputs is ``reset_unknowns``
cold_start                Preset held 8 cycles or more, lock after 16 clean samples, output period
                          equal to the model's at the reset code
lock_loss                 A line held 5 taps slow is seen as lost, tile_en falls before run, preset
                          and lock again, lost bit sticky and cleared by a write
clamped_line              A line held at the fast clamp never locks in 600 cycles and is preset
                          again at least 10 times, then locks when released
acquire_timeout           Flags that flicker without 4 in a row preset again after 256 cycles
calibrate_4ns             Same trial codes and result as ``model.search``, each count within one
                          of the model's, one relaunch per trial, tile_en low, no watchdog relaunch
calibrate_unreachable     Target for 1.5 ns: cal_fail, code 0 kept, run low for 200 cycles, then
                          run with run_on_fail
lost_pulse_nominal        Eight lost pulses at 1.2 V and the reset code, each restored within 100 ns
lost_pulse_low_supply     The same at 0.9 V and the top code
lost_relaunch             A lost pulse whose relaunch is also lost is retried and restored
planned_stop              Four stops at different phases: run falls 16 ns or more after tile_en,
                          no tile_clk pulse under 0.9 of the shortest half period
registers                 Reset values, writes and reads, unused bits, read-only status and events
supply_ramp               Search for 5 ns at 0.9 V, then the tile supply ramps to 1.26 V with no
                          watchdog relaunch and the model's period at 1.26 V
========================= ===========================================================================

Results of the logic bench run by ``signoff sim`` at tt (13 cases, 294 µs simulated, about 30 s
of CPU):

============== ======== ========================================================
Figure         Value    Note
============== ======== ========================================================
failures       0
cases          13
reset_unknowns 0
watchdog_ns    69.4     worst of 16 lost pulses, at 1.2 V and the reset code
============== ======== ========================================================

The searches gave code 218 with count 512 for 4 ns (period 4.000 ns in the model), code 207 with
count 409 for 5 ns at 0.9 V, and a failure at code 0 with count 862 for the unreachable 1.5 ns
target. The worst restore at 0.9 V was 63.6 ns.

The pytest tests in ``tests/logic/test_logic.py`` cover the bench's figures and result parsing,
compile the RTL in Icarus, and synthesise it with Yosys (``read_slang``) checking that no latch is
inferred. They take about a second. The fault ``tests/faults/logic_gray_decode.patch`` decodes
each Gray bit from the bit above it. With it applied, the three cases that calibrate fail
(``failures = 3``).

The OpenROAD flow has not been run on this logic yet. The logic has been run in the transistor
loop through d_cosim at tt and ss_hot (design runs, see the design notes), and
``benches/cosim.py`` with its test checks the start-up sequence and the code write on a kit-driven
clock. The loop bench does not use it yet.
