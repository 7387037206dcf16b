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

RESULTS
