Logic
=====

The logic is not built yet. It will be SystemVerilog on clk_logic (125 MHz from the CML divider),
with a second domain on clk_pre for the output count. This page holds the rules that its design must
keep, so that they are not lost before the RTL exists.

Sequencer
   Reset, then preset (filter held at vpre, PFD off, run low, at least 8 cycles), then acquire
   (pfd_en high). Lock is 16 consecutive samples with slow and fast both low. Either flag for 4
   samples, or 256 cycles without lock, presets again. At a clamp the lock detector can raise fast
   for a line that is really slow (the flags are taken from p16c, whose duty wraps near the
   clamps), so either flag only means "not locked" and no direction is read from it.

Watchdog
   Activity is a toggle in the clk_pre domain, synchronised into clk_logic. With no activity for W
   cycles the watchdog pulses relaunch. After each relaunch it restarts its count, and relaunches
   again if the count expires, so a relaunch that is itself lost in a deep tile dip is retried
   instead of leaving the output dead. It is held clear while run is low.

Planned stop and calibration
   clock_buf's enable is cleared first, and changes only while Q is low, so the tile never sees a
   runt pulse when run drops. The enable is set only in the run state, so the trial codes of a
   calibration never clock the tile.

Calibration
   The replica-code search counts clk_pre edges over 1024 logic cycles for each trial code, coarse
   bits by bisection with the fine bits at mid-range, then the fine bits. A search that cannot reach
   its target sets cal_fail, keeps the nearest code and leaves run low.
