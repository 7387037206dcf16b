* Dummy clock load on a converter output
.subckt dummy_load in vddl vss

* detector sampler, idle
* A copy of edge_detect's input half with tp low, because the input device's gate capacitance
* depends on its source. The latch holds its tail near vddl less a threshold, so the input device
* barely inverts. With source and drain on vss instead it loaded P0 1.2 ps more than the
* controller loads P16 at ff_cold.
xinvn complement in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ edge_detect's complement inverter
xinvp complement in vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ same, pmos
xtail tail vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u    $ sampler tail, off as with tp low
xsample first in tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ sampler input device
xreference second complement tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ sampler reference device, loads the complement
xhold1 first vddl tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ hold device, on with the latch precharged
xhold2 second vddl tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ same, other side
xcharge1 first vss vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ precharge, on with tp low
xcharge2 second vss vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ same, other side

* mux leg, deselected
xselect vddl vss leg vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u    $ edge_mux select device, sel low
xleg leg in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ edge_mux phase device
.ends dummy_load
