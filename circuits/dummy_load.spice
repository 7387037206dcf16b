* Dummy clock load on a converter output
.subckt dummy_load in vddl vss
xload out in vddl vss sg13g2_inv_2    $ sampler-sized gate load, output left open
.ends dummy_load
