* phase_gen: integrator phases, comparator strobe, sel and dv latches, switch drivers

.subckt phase_gen_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_inv

.subckt phase_gen_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_nand2

.subckt phase_gen_nand3 vdd vss a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_nand3

.subckt phase_gen_nor2 vdd vss a b y
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_nor2

* transparent while en is high
.subckt phase_gen_latch vdd vss d en enb q qb
xtn x en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp x enb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn x enb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp x en q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1 vdd vss x qb phase_gen_inv
xi2 vdd vss qb q phase_gen_inv
cwire_x x vss 1f
cwire_q q vss 1f
cwire_qb qb vss 1f
.ends phase_gen_latch

* Current-starved inverter into a MIM ramp, then a long-channel inverter that
* keeps the crowbar current low. Both edges are starved, so falling clock
* edges see the same delay as rising ones.
.subckt phase_gen_delay vdd vss a y nstarve pstarve cw=2
xps ps pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi ramp a ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni ramp a ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns ns nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l=2
xrp y ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn y ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_delay

.subckt phase_gen vdd vss clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 bs nbias
+ strobe sel0 sel1 sel2 sel3 sel4 sel5 dv g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst

* starve bias, about 40 nA per delay edge
xbn pstarve nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock buffer
xck0 vdd vss clk clkb phase_gen_inv
xck1 vdd vss clkb c0 phase_gen_inv

* delay chain, about 0.2 us a unit (c2 is two units after c1)
xd1 vdd vss c0 c1 nbias pstarve phase_gen_delay
xd2 vdd vss c1 c2 nbias pstarve phase_gen_delay cw=4.3
xd3 vdd vss c2 c3 nbias pstarve phase_gen_delay
xd4 vdd vss c3 c4 nbias pstarve phase_gen_delay
xd5 vdd vss c4 c5 nbias pstarve phase_gen_delay

* strobe = c0 and not c1
xst vdd vss clkb c1 strobe_slow phase_gen_nor2
* Sharpen the strobe. A slow falling edge lets the precharge devices fight the
* StrongARM while the tail still conducts, and the decision can flip.
xst1 vdd vss strobe_slow strobe_b phase_gen_inv
xst2 vdd vss strobe_b strobe phase_gen_inv

* phases
xp2e vdd vss c2 c1 run p2e phase_gen_nand3
xp2 vdd vss c3 c2 run p2 phase_gen_nand3
xp2w vdd vss c4 c1 run p2w phase_gen_nand3
xp1n vdd vss c5 c0 run p1eb phase_gen_nand3
xp1 vdd vss p1eb p1e phase_gen_inv

* sel and dv latches, open during p1e
xls0 vdd vss sel_in0 p1e p1eb sel0 selb0 phase_gen_latch
xls1 vdd vss sel_in1 p1e p1eb sel1 selb1 phase_gen_latch
xls2 vdd vss sel_in2 p1e p1eb sel2 selb2 phase_gen_latch
xls3 vdd vss sel_in3 p1e p1eb sel3 selb3 phase_gen_latch
xls4 vdd vss sel_in4 p1e p1eb sel4 selb4 phase_gen_latch
xls5 vdd vss sel_in5 p1e p1eb sel5 selb5 phase_gen_latch
xldv vdd vss bs p1e p1eb dv dvb phase_gen_latch

* bottom-plate switch gates
xgd1 vdd vss p2w dv g_dv_e1 phase_gen_nand2
xgd5n vdd vss p2 dv gd5n phase_gen_nand2
xgd5 vdd vss gd5n g_dv_e5 phase_gen_inv
xgb5 vdd vss p2w dvb g_be_e5 phase_gen_nand2
xgbsn vdd vss p2 dvb gbsn phase_gen_nand2
xgbs vdd vss gbsn g_be_vss phase_gen_inv

* top-plate switch gates through equal buffers, so u and fb inject alike
xgu1 vdd vss p1e p1ed phase_gen_inv
xgu vdd vss p1ed g_u phase_gen_inv
xgf1 vdd vss p2e p2ed phase_gen_inv
xgf vdd vss p2ed g_fb phase_gen_inv
xgr1 vdd vss int_rst rstb phase_gen_inv
xgr vdd vss rstb g_rst phase_gen_inv

cwire_c0 c0 vss 3f
cwire_c1 c1 vss 2f
cwire_c2 c2 vss 2f
cwire_c3 c3 vss 2f
cwire_c4 c4 vss 2f
cwire_c5 c5 vss 2f
cwire_p2e p2e vss 1f
cwire_p2 p2 vss 2f
cwire_p2w p2w vss 2f
cwire_p1e p1e vss 3f
cwire_p1eb p1eb vss 3f
cwire_strobe strobe vss 5f
cwire_dv dv vss 3f
cwire_dvb dvb vss 2f
cwire_gdv1 g_dv_e1 vss 5f
cwire_gdv5 g_dv_e5 vss 5f
cwire_gbe5 g_be_e5 vss 5f
cwire_gbes g_be_vss vss 5f
cwire_gu g_u vss 5f
cwire_gfb g_fb vss 5f
cwire_grst g_rst vss 5f
.ends phase_gen
