* Tile-level edge back to VDDL levels
.subckt level_shift in out vtile vddl vss

* input stage on VDDL
* A plain inverter is enough because VDDL never sits more than 0.36 V above VTILE, which keeps the PMOS below threshold
* when in is high (0.1 uA at tt and 0.8 uA at ff_cold, VTILE 0.9 V). The NMOS is the wider device to pull the trip point down for low VTILE.
xfirst_p middle in vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ P/N 0.75, trip point near 0.45 V
xfirst_n middle in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ strong pull-down from a 0.9 V gate

* output stage
xsecond_p out middle vddl vddl sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.762p as=0.762p pd=5.16u ps=5.16u $ about 15 fF of pulse_gen inputs
xsecond_n out middle vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.503p as=0.503p pd=3.64u ps=3.64u $ about 15 fF of pulse_gen inputs
.ends
