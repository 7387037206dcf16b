* Controller: replica on the tile supply, edge selection and the output flip-flop
.subckt controller p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c code0 code1 code2 code3 code4 code5 code6 code7 code8 relaunch run tile_en q tile_clk clk_pre vtile vddl vss

* replica path
xreplica q code0 code1 code2 code3 code4 code5 code6 code7 code8 rt vtile vddl vss replica
xshift rt rs vtile vddl vss level_shift
xpulse rs q ck tp vddl vss pulse_gen

* edge selection
xdetect tp p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 vddl vss edge_detect
xmux sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c tp ck vddl vss edge_mux
xff ck relaunch run q vddl vss clock_ff

* outputs
xbuf q tile_en tile_clk vtile vddl vss clock_buf
xprescale q clk_pre vddl vss prescale4
.ends controller
