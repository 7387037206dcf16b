* Behavioural controller blocks, same ports as circuits/

* Ramp delay: the output crosses mid-rail a delay D after the input moves.
* D = (0.15 ns + 7 ps x coarse step + 1.2 ps x fine step) x (1.2 / vtile)^1.5
.subckt replica_bhv in code0 code1 code2 code3 code4 code5 code6 code7 code8 out vtile vddl vss
bcode c vss v=(v(code0)>0.6)+2*(v(code1)>0.6)+4*(v(code2)>0.6)+8*(v(code3)>0.6)+16*(v(code4)>0.6)+32*(v(code5)>0.6)+64*(v(code6)>0.6)+128*(v(code7)>0.6)+256*(v(code8)>0.6)
bdelay d vss v=(0.15n+70p*floor(v(c)/16+1e-3)+7p*(v(c)-16*floor(v(c)/16+1e-3)))*pow(1.2/max(v(vtile),0.5),1.5)
* ramp while the output still differs from the input, then snap to the input's level
bramp vss r i=1p*(((v(in)>0.6)==(v(out)>0.5*v(vtile)))*((v(in)>0.6)-v(r))/5p+((v(in)>0.6)!=(v(out)>0.5*v(vtile)))*(2*(v(in)>0.6)-1)*0.5/v(d))
cramp r vss 1p
rramp r vss 1g
bout out vss v=0.5*v(vtile)*(1+tanh((v(r)-0.5)/0.02))
.ends replica_bhv

.subckt level_shift_bhv in out vtile vddl vss
bfirst a vss v=0.5*v(vddl)*(1+tanh((v(in)-0.5*v(vtile))/0.03))
ra a b 1k
cb b vss 40f
bout out vss v=0.5*v(vddl)*(1+tanh((v(b)-0.5*v(vddl))/0.05))
.ends level_shift_bhv

.model cbhv_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model cbhv_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1e-15)
.model cbhv_dff d_dff(clk_delay=60p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model cbhv_and d_and(rise_delay=30p fall_delay=30p input_load=1e-15)
.model cbhv_or d_or(rise_delay=30p fall_delay=30p input_load=1e-15)
.model cbhv_xnor d_xnor(rise_delay=40p fall_delay=40p input_load=1e-15)
.model cbhv_inv d_inverter(rise_delay=15p fall_delay=15p input_load=1e-15)
.model cbhv_shot d_buffer(rise_delay=120p fall_delay=120p input_load=1e-15)
.model cbhv_tff d_tff(clk_delay=60p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model cbhv_zero d_pulldown(load=1e-15)
.model cbhv_gate d_buffer(rise_delay=80p fall_delay=1p input_load=1e-15)

* tp is high while the replica output has reached the level of q
.subckt pulse_gen_bhv in q ck tp vddl vss
abridge [in q] [din dq] cbhv_adc
asame [din dq] same cbhv_xnor
aout [same] [tp] cbhv_dac
.ends pulse_gen_bhv

* Samples on tp; sel_m = s(m-7) and not s(m-6), gated by tp so that sel clears while tp is low
.subckt edge_detect_bhv tp p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 vddl vss
abridge [tp p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c]
+ [dtp d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16] cbhv_adc
azero zero cbhv_zero
as1 d1 dtp zero zero s1 n1 cbhv_dff
as2 d2 dtp zero zero s2 n2 cbhv_dff
as3 d3 dtp zero zero s3 n3 cbhv_dff
as4 d4 dtp zero zero s4 n4 cbhv_dff
as5 d5 dtp zero zero s5 n5 cbhv_dff
as6 d6 dtp zero zero s6 n6 cbhv_dff
as7 d7 dtp zero zero s7 n7 cbhv_dff
as8 d8 dtp zero zero s8 n8 cbhv_dff
as9 d9 dtp zero zero s9 n9 cbhv_dff
as10 d10 dtp zero zero s10 n10 cbhv_dff
as11 d11 dtp zero zero s11 n11 cbhv_dff
as12 d12 dtp zero zero s12 n12 cbhv_dff
as13 d13 dtp zero zero s13 n13 cbhv_dff
as14 d14 dtp zero zero s14 n14 cbhv_dff
as15 d15 dtp zero zero s15 n15 cbhv_dff
as16 d16 dtp zero zero s16 n16 cbhv_dff
* phase j is next to rise when s(j-1) = 1 and s(j) = 0; sel names j + 6
* The gate waits for the new samples, so the previous sel never shows while they settle
atpd dtp dtpd cbhv_gate
ag1 [s10 n11 dtpd] g1 cbhv_and
ag2 [s11 n12 dtpd] g2 cbhv_and
ag3 [s12 n13 dtpd] g3 cbhv_and
ag4 [s13 n14 dtpd] g4 cbhv_and
ag5 [s14 n15 dtpd] g5 cbhv_and
ag6 [s15 n16 dtpd] g6 cbhv_and
ag7 [s16 n1 dtpd] g7 cbhv_and
ag8 [s1 n2 dtpd] g8 cbhv_and
ag9 [s2 n3 dtpd] g9 cbhv_and
ag10 [s3 n4 dtpd] g10 cbhv_and
ag11 [s4 n5 dtpd] g11 cbhv_and
ag12 [s5 n6 dtpd] g12 cbhv_and
ag13 [s6 n7 dtpd] g13 cbhv_and
ag14 [s7 n8 dtpd] g14 cbhv_and
ag15 [s8 n9 dtpd] g15 cbhv_and
ag16 [s9 n10 dtpd] g16 cbhv_and
aout [g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16]
+ [sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16] cbhv_dac
.ends edge_detect_bhv

.subckt edge_mux_bhv sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c tp ck vddl vss
abridge [sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ p1c p2c p3c p4c p5c p6c p7c p8c p9c p10c p11c p12c p13c p14c p15c p16c]
+ [e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16] cbhv_adc
al1 [e1 f1] l1 cbhv_and
al2 [e2 f2] l2 cbhv_and
al3 [e3 f3] l3 cbhv_and
al4 [e4 f4] l4 cbhv_and
al5 [e5 f5] l5 cbhv_and
al6 [e6 f6] l6 cbhv_and
al7 [e7 f7] l7 cbhv_and
al8 [e8 f8] l8 cbhv_and
al9 [e9 f9] l9 cbhv_and
al10 [e10 f10] l10 cbhv_and
al11 [e11 f11] l11 cbhv_and
al12 [e12 f12] l12 cbhv_and
al13 [e13 f13] l13 cbhv_and
al14 [e14 f14] l14 cbhv_and
al15 [e15 f15] l15 cbhv_and
al16 [e16 f16] l16 cbhv_and
aany [l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16] dck cbhv_or
aout [dck] [ck] cbhv_dac
.ends edge_mux_bhv

* relaunch toggles q once through a 120 ps one-shot; run low clears q
.subckt clock_ff_bhv ck relaunch run q vddl vss
abridge [ck relaunch run] [dck drel drun] cbhv_adc
aone one cbhv_one
adelay drel dreld cbhv_shot
ainv dreld dreldb cbhv_inv
ashot [drel dreldb] shot cbhv_and
aclock [dck shot] clock cbhv_or
arunb drun drunb cbhv_inv
atoggle one clock zero drunb dq dqb cbhv_tff
azero zero cbhv_zero
aout [dq] [q] cbhv_dac
.ends clock_ff_bhv
.model cbhv_one d_pullup(load=1e-15)

.subckt clock_buf_bhv q en tile_clk vtile vddl vss
bout a vss v=0.5*v(vtile)*(1+tanh((v(q)-0.6)/0.05))*(v(en)>0.6)
rout a tile_clk 50
.ends clock_buf_bhv

.subckt prescale4_bhv q clk_pre vddl vss
abridge [q] [dq] cbhv_adc
azero zero cbhv_zero
adiv1 d1b dq zero zero d1 d1b cbhv_dff
adiv2 d2b d1b zero zero d2 d2b cbhv_dff
aout [d2] [clk_pre] cbhv_dac
.ends prescale4_bhv
