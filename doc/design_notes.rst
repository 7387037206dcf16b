Design notes
============

Each entry is a failure met while building wisetile-clockgen, with its cause and the fix. Figures
name the deck or bench run that made them.

Behavioural loop
----------------

The DLL and the period synthesis were first closed on behavioural blocks at tt
(``benches/behavioural``, swapped in by ``benches/spice.py``; run with the loop bench's schedule and
code 200). The DLL settled from the preset to a static phase error of 1.5 ps within about 25
reference cycles and followed the 50 ps reference step back within 15 cycles.

Controller periods off the tap grid
   The first behavioural controller gave periods of 1.19 to 1.22 ns, which are no whole number of
   taps. Two causes. The replica model was a slew-limited follower, so an edge that came before the
   ramp had finished started from part-way and arrived early. Fixed by snapping the ramp to the
   input's level once the output has switched. The second cause was the edge detector: its decode
   gate opened on tp while the samplers still held the previous sample, so the previous sel pulsed
   for one flop delay and ck fired at once on a phase that was already high. This is the hazard of
   design-review finding DR-1. Fixed by opening the decode only after the samples have settled; the
   transistor edge detector clears its samplers while tp is low for the same reason.

Operating point of the behavioural filter
   ngspice reported a singular matrix at vctl because the filter capacitor had no DC path while the
   preset switch was open. A 1 GOhm leak gives the operating point without changing the loop.
