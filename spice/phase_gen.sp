* phase_gen: integrator phases, comparator strobe, sel and dv latches, switch drivers

.subckt phase_gen_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_inv

* long-channel inverter into a small MIM load, about 4 ns a stage
.subckt phase_gen_inv_slow vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends phase_gen_inv_slow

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

* The same ramp starved on the rising input edge only: y rises late and falls at once.
.subckt phase_gen_delay_rise vdd vss a y nstarve cw=8
xpi ramp a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni ramp a ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns ns nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
xrp y ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn y ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_delay_rise

* Switch states, active high: fb = phi2e, p2 = phi2, p1e = phi1e (u), p2w = phi2 widened on both
* sides (it opens the hold switch of the capacitor that transfers). With run low the integrator
* stays closed (fb on) in its end-of-phi2 state, and the dv latch holds.
*
* clk rises: strobe at once for about 16 ns; after the long delay (2.9 us at tt, so the
* strobe's kickback on vint has settled) fb opens (cl), then p2 opens (k1), then u closes (k2),
* and only then do the bottom plates return to their sampling nodes (k3), against the OTA held
* in unity gain.
* clk falls: cl falls at once and u opens (the sampling edge), then p2w opens the hold switch
* and fb closes (k1), then p2 makes the transfer (k2).
.subckt phase_gen vdd vss clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 bs nbias
+ strobe sel0 sel1 sel2 sel3 sel4 sel5 dv g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst

* Starve bias, about 40 nA per delay edge, from local diodes, so the ramps' coupling lands on
* pstarve and nstarve and not on nbias, which also biases int_ota.
xbn pstarve nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 nstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the starve nodes' decoupling, so a ramp's edge moves them by well under a millivolt
xcps pstarve vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcns nstarve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* from an operating point at tt, 25 C, so Newton starts near the running bias
.nodeset v(pstarve)=0.85 v(nstarve)=0.57
* Newton away from the dv latch's metastable middle, where Cbe's switches to e5 and to vss would
* both conduct
.nodeset v(dv)=0 v(dvb)=1.8

* clock buffer
xck0 vdd vss clk clkb phase_gen_inv
xck1 vdd vss clkb c0 phase_gen_inv

* strobe = c0 and not cs, about 16 ns: long enough for the StrongARM to resolve, short enough
* that it rests in precharge, with the SR latch holding bs, for all but a moment of the cycle
xds1 vdd vss c0 cs1 phase_gen_inv_slow
xds2 vdd vss cs1 cs2 phase_gen_inv_slow
xds3 vdd vss cs2 cs3 phase_gen_inv_slow
xds4 vdd vss cs3 cs phase_gen_inv_slow
xst vdd vss clkb cs strobe_slow phase_gen_nor2
* Sharpen the strobe. A slow falling edge lets the precharge devices fight the
* StrongARM while the tail still conducts, and the decision can flip.
xst1 vdd vss strobe_slow strobe_b phase_gen_inv
xst2 vdd vss strobe_b strobe phase_gen_inv

* the long delay after the rising edge, then three short ones on both edges
xdl vdd vss c0 cl nstarve phase_gen_delay_rise
xd1 vdd vss cl k1 nstarve pstarve phase_gen_delay
xd2 vdd vss k1 k2 nstarve pstarve phase_gen_delay
xd3 vdd vss k2 k3 nstarve pstarve phase_gen_delay

* phases
xfo vdd vss cl k1 fbn phase_gen_nor2
xfoi vdd vss fbn fbo phase_gen_inv
xp2e vdd vss fbo run p2e phase_gen_nand2
xpo vdd vss k1 k2 p2n phase_gen_nor2
xpoi vdd vss p2n p2o phase_gen_inv
xp2 vdd vss p2o run p2 phase_gen_nand2
xp1n vdd vss k2 cl run p1eb phase_gen_nand3
xp1 vdd vss p1eb p1e phase_gen_inv
xp2w vdd vss k3 k1 run p2w phase_gen_nand3

* sel latches, open during p1e
xls0 vdd vss sel_in0 p1e p1eb sel0 selb0 phase_gen_latch
xls1 vdd vss sel_in1 p1e p1eb sel1 selb1 phase_gen_latch
xls2 vdd vss sel_in2 p1e p1eb sel2 selb2 phase_gen_latch
xls3 vdd vss sel_in3 p1e p1eb sel3 selb3 phase_gen_latch
xls4 vdd vss sel_in4 p1e p1eb sel4 selb4 phase_gen_latch
xls5 vdd vss sel_in5 p1e p1eb sel5 selb5 phase_gen_latch
* dv latch, open during p1e. It holds through run falling, so the last transfer stays as it
* is and vint keeps the residue.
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
cwire_cs cs vss 2f
cwire_cl cl vss 2f
cwire_k1 k1 vss 2f
cwire_k2 k2 vss 2f
cwire_k3 k3 vss 2f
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
