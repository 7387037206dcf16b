* Tile clock driver on the tile supply
.subckt clock_buf q tile_clk vtile vss

* tapered chain, 2x 8x 32x
xstage1 stage1 q vtile vss sg13g2_inv_2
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
