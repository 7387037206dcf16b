DLL start from set presets
==========================

The PFD's enable is retimed on P0's rising edge, so the PFD opens between P0(k) and P16(k) and its
first comparison pairs P16(k) with P0(k+1). This must hold for any preset line delay from 0.8 to
1.2 ns, the specification's range for the preset (design review DR-3). We check it by starting the
closed DLL on transistors from both ends of that range at every corner. A start passes when the
first comparison drives the pump the way the error needs, and the loop then holds lock.

How the runs are made
---------------------

Each run is the ``dll`` bench (``benches/dll.py``) with the logic in the deck through d_cosim, at its
shortest sequence settings (two preset cycles and four lock samples), as in sign-off. The IP's own
preset circuit is not changed. A bench source pulls the bias's ``vpre`` node through 500 Ohm
instead, and vpre reaches the loop filter only through the preset switch, so the pull acts on
nothing once the logic has released the preset. The pull level is searched first on short runs of
the DLL held in preset by kit tie cells, each from its own operating point, until the line is
within 3 ps of the wanted delay. The closed run then prints the delay that the preset really gave
in the three reference periods before the release (``preset_delay_ns``).

The bench refuses ``--preset-delay`` and ``--settle`` under sign-off. A design run fails when:

* the logic presets the line again after the release,
* the first comparison's UP on-time less its DN on-time does not have the sign of the phase error
  (P16 late must give more UP),
* the loop holds lock (within 15 ps) for fewer than 20 reference cycles before the end of the window,
* the window, 60 ns after the release, is not settled by the sign-off bench's rules.

When the logic presets again, the bench still prints the first comparison, the error every 4 ns
until the second preset and the spans in which slow and fast were high.

The runs were made with::

   make dll-presets

which runs, two at a time, for each corner and delay::

   python3 benches/dll.py --corner CORNER --preset-delay DELAY --settle 60 --folder build/dll/presets/CORNER_DELAY

Results
-------

All six runs come from one ``make dll-presets`` on the present circuits and logic, in
``build/dll/presets/``. Times are taken from the release of the preset. "Flag high" is the time from
the release to the fall of the lock detector's last flag, and "Error at 28 ns" the last error that
the bench printed before the second preset, 28 to 29 ns after the release. The CPU time includes the
search for the pull level.

======= ====== ======== ======= ========== ====== ======== ======== =====
Corner  Set    Measured First   UP less DN Flag   Second   Error at CPU
        preset preset   error   first (ps) high   preset   28 ns    (min)
        (ns)   (ns)     (ps)               (ns)   (ns)     (ps)
======= ====== ======== ======= ========== ====== ======== ======== =====
tt      0.80   0.7970   -203.4  -227.6     21.2   32.0     -6       9.7
tt      1.20   1.1983   +197.7  +190.4     18.8   32.0     +10      10.9
ss_hot  0.80   0.8001   -201.0  -230.3     19.6   32.0     -7       10.6
ss_hot  1.20   1.1937   +191.3  +183.1     20.9   32.0     +49      8.2
ff_cold 0.80   0.7993   -200.4  -218.8     17.9   32.0     +5       12.9
ff_cold 1.20   1.1989   +198.9  +193.4     18.8   32.0     +5       12.8
======= ====== ======== ======= ========== ====== ======== ======== =====

Every first comparison drives the pump the right way, so the enable opens between P0(k) and P16(k)
at both ends of the preset range at every corner, and the pairing that DR-3 asks for holds. Every
run still fails, because the logic presets the line again 32 ns (four logic cycles) after the
release, before the loop has held lock for 20 cycles. In five runs the error was already within
15 ps, and at ss_hot from 1.2 ns it was 49 ps and falling. So no lock count is given for any run.

The flag is fast for a short line and slow for a long one, and at ss_hot from 1.2 ns it is fast for
9 ns and then slow. The sequencer presets again after four flagged samples, but its two-flop
synchroniser hands it two samples taken at or before the release, while the flag still shows the set
preset. Only the samples taken 8 and 16 ns after the release are the loop's own, so a start 200 ps
from one period must be pulled within two taps in about 16 ns, where the loop needs 18 to 21 ns.
This is a fault in the logic's acquisition count rather than in the DLL. With the two stale samples
left out, a second preset would need the flag high 8, 16, 24 and 32 ns after the release, and it had
fallen by 21 ns in every run.
