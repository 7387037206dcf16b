* CML delay line, 16 phases with a dummy cell at each end
.subckt cml_line inp inn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n vtail vpl vdda vss

* swing bias
xswing vtail vpl vdda vss cml_swing

* input dummy
xd0 inp inn p0p p0n vtail vpl vdda vss cml_cell

* phase cells
xc1 p0p p0n p1p p1n vtail vpl vdda vss cml_cell
xc2 p1p p1n p2p p2n vtail vpl vdda vss cml_cell
xc3 p2p p2n p3p p3n vtail vpl vdda vss cml_cell
xc4 p3p p3n p4p p4n vtail vpl vdda vss cml_cell
xc5 p4p p4n p5p p5n vtail vpl vdda vss cml_cell
xc6 p5p p5n p6p p6n vtail vpl vdda vss cml_cell
xc7 p6p p6n p7p p7n vtail vpl vdda vss cml_cell
xc8 p7p p7n p8p p8n vtail vpl vdda vss cml_cell
xc9 p8p p8n p9p p9n vtail vpl vdda vss cml_cell
xc10 p9p p9n p10p p10n vtail vpl vdda vss cml_cell
xc11 p10p p10n p11p p11n vtail vpl vdda vss cml_cell
xc12 p11p p11n p12p p12n vtail vpl vdda vss cml_cell
xc13 p12p p12n p13p p13n vtail vpl vdda vss cml_cell
xc14 p13p p13n p14p p14n vtail vpl vdda vss cml_cell
xc15 p14p p14n p15p p15n vtail vpl vdda vss cml_cell
xc16 p15p p15n p16p p16n vtail vpl vdda vss cml_cell

* output dummy, loads P16 like every other phase
xd17 p16p p16n end_p end_n vtail vpl vdda vss cml_cell
.ends cml_line
