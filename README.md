# wisetile-clockgen

wisetile-clockgen is a supply-adaptive clock generator for one standard-cell tile of an SG13G2
processor. A replica path on the tile's own rippling supply times each half period, so the period
follows the tile's delay within the cycle in which the supply moves. A CML delay-locked line on a
1 GHz reference gives sixteen phases 62.5 ps apart, and every output edge is one of them, so the
200 to 400 MHz output is quantised to the reference grid.

```
ref_in 1 GHz ─[cmos2cml]─X─[D0]─P0─[c1]─P1─[c2]─ … ─[c16]─P16─[D17]      cml_line (VDDA)
                         │       │      │              │
                    [cml_div8]   └──────┴─ 17 × [cml2cmos] ─ p0c … p16c   (VDDA in, VDDL out, equal loads)
                         │                     │
                  clk_logic 125 MHz    p0a, p16a ─[pfd]─up/dn─[pump]─vctl─[vtoi]─ vtail (tail currents, pump)
                                       [lock_detect] ─ slow, fast         [loop_filter] (cap_cmim, preset)
                                                                          [bias] (switched-capacitor beta multiplier)
 Q ─[replica, VTILE: 5-bit taps, 4-bit loads]─[level_shift]─[pulse_gen]─ tp
 tp ─[edge_detect: samples p1c … p16c]─ sel ─[edge_mux: dynamic 16:1]─ ck ─[clock_ff: toggle]─ Q
 Q ─[clock_buf, VTILE]─ tile_clk (0.5 pF)          Q ─[prescale4]─ clk_pre
```

## Results

This is the first cut: every block is transistors, and the whole IP closes its DLL and synthesises
the output at tt. Each figure below comes from the sign-off run named under the table, on schematic
netlists with estimated wire loads; none is from an extracted layout or from the model yet. Rows
that are not met stand in `signoff/pending` with their reasons.

RESULTS_TABLE

RESULTS_RUN

## Getting started

The closed loop at typical, on transistors, printing its figures:

    make loop

The project's own tests:

    make test

Both need ngspice, the ihp-sg13g2 kit under `$PDK_ROOT` and Python 3.11. Sign-off uses `signoff`,
the project's sign-off command, which must be installed on the machine (`signoff help`). Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the
open list in `signoff/pending`. `bash .ci/run` does all of this on a clean clone.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block; `cml_line`, `dll`, `controller` and `clockgen` are the levels above |
| `benches/` | the sign-off benches `line`, `ctrl` and `loop`, their measurements, and the behavioural blocks used to close the loop first |
| `benches/cells/` | design decks for single blocks, run with `python3 benches/cellsim.py DECK --corner tt` |
| `doc/` | design notes, the design review table and the device tables |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tools/` | the device-table and results-table generators |
