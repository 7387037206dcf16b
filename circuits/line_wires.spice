* Estimated wiring of the line's phase nets, for benches that simulate the line's schematic
.subckt line_wires p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n vss

* Each phase net runs about 40 um from its cell to the converter row, so 3 fF is placed on each side.
* The drawn line extracts 6.2 to 6.8 fF to the rails and 1.6 fF across each pair instead.
cwire0p p0p vss 3f
cwire0n p0n vss 3f
cwire1p p1p vss 3f
cwire1n p1n vss 3f
cwire2p p2p vss 3f
cwire2n p2n vss 3f
cwire3p p3p vss 3f
cwire3n p3n vss 3f
cwire4p p4p vss 3f
cwire4n p4n vss 3f
cwire5p p5p vss 3f
cwire5n p5n vss 3f
cwire6p p6p vss 3f
cwire6n p6n vss 3f
cwire7p p7p vss 3f
cwire7n p7n vss 3f
cwire8p p8p vss 3f
cwire8n p8n vss 3f
cwire9p p9p vss 3f
cwire9n p9n vss 3f
cwire10p p10p vss 3f
cwire10n p10n vss 3f
cwire11p p11p vss 3f
cwire11n p11n vss 3f
cwire12p p12p vss 3f
cwire12n p12n vss 3f
cwire13p p13p vss 3f
cwire13n p13n vss 3f
cwire14p p14p vss 3f
cwire14n p14n vss 3f
cwire15p p15p vss 3f
cwire15n p15n vss 3f
cwire16p p16p vss 3f
cwire16n p16n vss 3f
.ends line_wires
