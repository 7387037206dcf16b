* DLL: CML line on the reference, converters, detector, pump, filter and V-to-I
.subckt dll ref_in pfd_en preset p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c clk_logic slow fast vctl vdda vddl vss

* bias and input
xbias ref_in vbn vpre vdda vddl vss bias
xin ref_in xp xn vbn vdda vddl vss cmos2cml
xdiv xp xn clk_logic vbn vdda vddl vss cml_div8

* line
xline xp xn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n vtail vpl vdda vss cml_line
xwires p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n vss line_wires

* converters
xconv0 p0p p0n p0o p0a vbn vdda vddl vss cml2cmos
xconv1 p1p p1n p1c p1a vbn vdda vddl vss cml2cmos
xconv2 p2p p2n p2c p2a vbn vdda vddl vss cml2cmos
xconv3 p3p p3n p3c p3a vbn vdda vddl vss cml2cmos
xconv4 p4p p4n p4c p4a vbn vdda vddl vss cml2cmos
xconv5 p5p p5n p5c p5a vbn vdda vddl vss cml2cmos
xconv6 p6p p6n p6c p6a vbn vdda vddl vss cml2cmos
xconv7 p7p p7n p7c p7a vbn vdda vddl vss cml2cmos
xconv8 p8p p8n p8c p8a vbn vdda vddl vss cml2cmos
xconv9 p9p p9n p9c p9a vbn vdda vddl vss cml2cmos
xconv10 p10p p10n p10c p10a vbn vdda vddl vss cml2cmos
xconv11 p11p p11n p11c p11a vbn vdda vddl vss cml2cmos
xconv12 p12p p12n p12c p12a vbn vdda vddl vss cml2cmos
xconv13 p13p p13n p13c p13a vbn vdda vddl vss cml2cmos
xconv14 p14p p14n p14c p14a vbn vdda vddl vss cml2cmos
xconv15 p15p p15n p15c p15a vbn vdda vddl vss cml2cmos
xconv16 p16p p16n p16c p16a vbn vdda vddl vss cml2cmos

* P0's first stage carries no controller load, so a dummy takes its place
xdummy0 p0o vddl vss dummy_load $ the idle controller's load on P16, so P0 and P16 convert alike

* loop
xpfd p0a p16a pfd_en up upb dn dnb vddl vss pfd
xlock p0a p12a p16a up dn slow fast vddl vss lock_detect
xpump up upb dn dnb vctl vtail vddl vss pump
xfilter vctl preset vpre vddl vss loop_filter
xvtoi vctl vtail vbn vdda vss vtoi
.ends dll
