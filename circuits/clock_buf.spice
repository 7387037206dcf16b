* Tile clock driver on the tile supply, with a glitch-free enable
.subckt clock_buf q en tile_clk vtile vddl vss

* enable retimed on the falling edge of q
* The enable is sampled when q falls, so it only changes while q is low and the tile never
* sees a runt pulse when a stop or a calibration lowers it.
xqb qb q vddl vss sg13g2_inv_1
xretime en_q en_qb qb en vddl vddl vss sg13g2_dfrbp_1

* gate and tapered chain, 2x 8x 32x
xstage1 stage1 q en_q vtile vss sg13g2_nand2_2    $ same drive as the inv_2 it replaces
xstage2 stage2 stage1 vtile vss sg13g2_inv_8
xstage3a stage3 stage2 vtile vss sg13g2_inv_16
xstage3b stage3 stage2 vtile vss sg13g2_inv_16

* final stage
* Five inv_16 in parallel (59 um of NMOS) keep the 10-90% slew on 0.5 pF under 100 ps at ss_hot.
xdrive1 tile_clk stage3 vtile vss sg13g2_inv_16
xdrive2 tile_clk stage3 vtile vss sg13g2_inv_16
xdrive3 tile_clk stage3 vtile vss sg13g2_inv_16
xdrive4 tile_clk stage3 vtile vss sg13g2_inv_16
xdrive5 tile_clk stage3 vtile vss sg13g2_inv_16
.ends
