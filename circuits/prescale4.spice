* Divide-by-4 of the output clock for the logic
.subckt prescale4 q clk_pre vddl vss

* input buffer
* Both stages toggle on the rising edge of their own clock, so the first one runs on the inverted Q to keep its gate load off Q.
xbuffer_p clock q vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u $ 4 clock gates of stage one
xbuffer_n clock q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u $ 4 clock gates of stage one

* first divide-by-2, TSPC with its output fed back as data
* There is no reset. Each stage wakes up in either state, and every start divides by four, so only the phase of
* clk_pre against Q is unknown and the edge count does not care.
xfirst1 first_a half vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ precharge stage, 2:1 over the NMOS
xfirst2 first_x clock first_a vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ precharge stage, 2:1 over the NMOS
xfirst3 first_x half vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xfirst4 first_y clock vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ precharges within a 1.25 ns half period at ss_hot
xfirst5 first_y first_x first_b vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ stacked evaluate
xfirst6 first_b clock vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ stacked evaluate
xfirst7 half first_y vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ output stage, drives data and stage two buffer
xfirst8 half clock first_c vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ stacked pull-down
xfirst9 first_c first_y vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ stacked pull-down

* restore the dynamic output
xrestore_p second_clock half vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ light load on the dynamic node
xrestore_n second_clock half vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ light load on the dynamic node

* second divide-by-2
xsecond1 second_a quarter vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond2 second_x second_clock second_a vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond3 second_x quarter vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ as stage one
xsecond4 second_y second_clock vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond5 second_y second_x second_b vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond6 second_b second_clock vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond7 quarter second_y vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond8 quarter second_clock second_c vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one
xsecond9 second_c second_y vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as stage one

* output buffer
xoutput1_p output_n quarter vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ light load on the dynamic node
xoutput1_n output_n quarter vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u $ light load on the dynamic node
xoutput2_p clk_pre output_n vddl vddl sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.762p as=0.762p pd=5.16u ps=5.16u $ logic clock tree input, about 20 fF
xoutput2_n clk_pre output_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.503p as=0.503p pd=3.64u ps=3.64u $ logic clock tree input, about 20 fF
.ends
