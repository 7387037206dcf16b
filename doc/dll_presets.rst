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

These runs are nominal, so they find their operating point through the gmin ladder that the
closed-loop decks share, not through the shunted start of the mismatch samples. The bench refuses
``--preset-delay`` and ``--settle`` under sign-off. A design run fails when:

* the logic presets the line again after the release,
* the first comparison's UP on-time less its DN on-time does not have the sign of the phase error
  (P16 late must give more UP),
* the loop holds lock (within 15 ps) for fewer than 20 reference cycles before the end of the window,
* the window, 60 ns after the release, is not settled by the sign-off bench's rules.

When the logic presets again, the bench still prints the first comparison, the error every 4 ns
until the second preset and the spans in which slow and fast were high.

The runs were made with::

   make dll-presets

which runs, two at a time, for each corner and delay (the runs below went four at a time, from a
copy of the target with ``xargs -P 4``)::

   python3 benches/dll.py --corner CORNER --preset-delay DELAY --settle 60 --folder build/dll/presets/CORNER_DELAY

Results
-------

All six runs come from one ``make dll-presets`` on commit cf94ae2, with the sequencer that counts
only lock samples taken after the release, in ``build/dll/presets/``. "Lock" is the number of
reference cycles that the error has held within 15 ps at the end of the window, which must be 20 or
more. The static errors are the window's means at the CML nodes and at the PFD inputs. The CPU time
includes the search for the pull level.

======= ====== ======== ======= ========== ====== ===== ============= ======== =====
Corner  Set    Measured First   UP less DN Second Lock  Static error  Interval CPU
        preset preset   error   first (ps) preset (cyc) CML / PFD     error    (min)
        (ns)   (ns)     (ps)                            (ps)          (ps)
======= ====== ======== ======= ========== ====== ===== ============= ======== =====
tt      0.80   0.7986   -201.6  -216.6     none   43    -1.32 / -0.99 0.828    5.3
tt      1.20   1.1994   +198.9  +197.7     none   40    -1.37 / -1.04 0.849    6.2
ss_hot  0.80   0.7988   -202.1  -218.3     none   13    not judged    not      6.3
                                                                      judged
ss_hot  1.20   1.1960   +193.8  +195.8     none   28    +0.26 / +1.03 3.091    4.9
ff_cold 0.80   0.7977   -202.1  -214.0     none   39    +2.48 / +3.31 2.619    6.9
ff_cold 1.20   1.2033   +203.3  +202.9     none   41    +2.43 / +3.26 2.593    7.7
======= ====== ======== ======= ========== ====== ===== ============= ======== =====

Every first comparison drives the pump the way the error needs, and no run presets the line again,
so the enable opens between P0(k) and P16(k) at both ends of the preset range at every corner. Five
runs hold lock for 28 to 43 cycles by the end of their window. The run at ss_hot from 0.8 ns is a
listed miss: its error reached 15 ps only 13 cycles before the window ended, 60 ns after the release,
and was still -8.5 ps in the window, so the bench fails it before it judges the window. The loop at
ss_hot is the slowest of the three (beta about 0.06 on transistors), and a 200 ps start from the
short end takes it longer than from the long end.

In the previous table (commit c8e38cb's circuits) every run preset again 32 ns after the release.
The sequencer's two-flop synchroniser handed it two samples taken at or before the release, while
the lock detector's flag still showed the set preset, so four flagged samples came before the loop
had pulled the error within two taps. The sequencer now counts only samples taken after the
release, and a second preset needs the flag high 8, 16, 24 and 32 ns after it. The flag had fallen
by 21 ns in every run of that table.
