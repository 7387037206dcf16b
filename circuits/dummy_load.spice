* Dummy clock load on a converter output
.subckt dummy_load in vddl vss
* the controller's load on every other phase: detector inverter, detector sampler and mux leg
xinvn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ edge_detect's complement inverter
xinvp out in vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ same, pmos
xsample vss in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ sampler input device
xleg vss in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ edge_mux leg
.ends dummy_load
