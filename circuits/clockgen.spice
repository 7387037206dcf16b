* wisetile-clockgen
.subckt clockgen ref_in pfd_en preset code0 code1 code2 code3 code4 code5 code6 code7 code8 relaunch run tile_en tile_clk clk_pre clk_logic slow fast q vctl vdda vddl vtile vss
xdll ref_in pfd_en preset p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c clk_logic slow fast vctl vdda vddl vss dll
xctrl p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c code0 code1 code2 code3 code4 code5 code6 code7 code8 relaunch run tile_en q tile_clk clk_pre vtile vddl vss controller
.ends clockgen
