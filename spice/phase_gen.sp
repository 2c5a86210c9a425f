* phase_gen: integrator phases, comparator strobe, sel and dv latches, switch drivers

.subckt phase_gen_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_inv

* about 3 ns a stage
.subckt phase_gen_delay vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc y vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends phase_gen_delay

* a few hundred picoseconds a stage
.subckt phase_gen_tap vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_tap

* switches at about 0.5 V
.subckt phase_gen_inv_low vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends phase_gen_inv_low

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

.subckt phase_gen_nor3 vdd vss a b c y
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_nor3

* Dynamic latch, transparent while en is high. q holds on its own wiring and the gates it drives, which
* is enough because it holds only through phi2 (10 us), when d already has the same value, so nothing
* leaks across the gate. While run is low it stays transparent.
.subckt phase_gen_latch vdd vss d en enb q
xtn q en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp q enb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_gen_latch

* Switch states, active high: u closes the OTA in unity gain (phi1), fb closes it through C_int (phi2),
* and the transfer gates move one bottom plate in phi2, chosen by the held dv. Every edge follows a clock
* edge through taps n1 to n5 of one inverter chain, a few hundred picoseconds apart.
*
* clk rises, then phi1: fb opens (n1), u closes (n2), the transfer switch opens (n3), the
* strobe rises (n4), then the bottom plates return to their sampling nodes and the sel and dv latches
* open (n5). The comparator reads vint against ci, whose difference is the integrator's charge over
* C_int, so it may fire once fb is open.
* clk falls, then phi2: u opens (the sampling edge), fb closes and the hold switch of the
* capacitor that transfers opens (n3), the strobe falls (n4), then the transfer switch closes (n5).
* With run low the chain rests in phi2, the sel latches are transparent and the dv latch holds.
.subckt phase_gen vdd vss clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 oa ob
+ strobe sel0 sel1 sel2 sel3 sel4 sel5 dv g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst

* phi1 while clk and run are high, both edges three delay stages after the clock's (about 10 ns at
* typical, less at the fast corners). The controller sets run from the rising edge, so after the last cycle
* no phi1 begins and the last transfer is kept.
xck0 vdd vss clk ckb phase_gen_inv
xckd1 vdd vss ckb ckd1 phase_gen_delay
xckd2 vdd vss ckd1 ckd2 phase_gen_delay
xckd3 vdd vss ckd2 ckd phase_gen_delay
xph vdd vss ckd run n0 phase_gen_nand2
xn1 vdd vss n0 n1 phase_gen_tap
xn2 vdd vss n1 n2 phase_gen_tap
xn3 vdd vss n2 n3 phase_gen_tap
xn4 vdd vss n3 n4 phase_gen_tap
xn5 vdd vss n4 n5 phase_gen_tap

* top-plate switches through equal gates, so u and fb inject alike
xgu vdd vss n0 n2 g_u phase_gen_nor2
xgf vdd vss n1 n3 g_fb phase_gen_nor2

* comparator strobe
xst vdd vss n4 strobe phase_gen_inv

* bottom-plate switches
xgd5 vdd vss n3 n5 dvb g_dv_e5 phase_gen_nor3
xgbs vdd vss n3 n5 dv g_be_vss phase_gen_nor3
xsmp vdd vss n3 n5 sampb phase_gen_nand2
xgd1 vdd vss sampb dv g_dv_e1 phase_gen_nand2
xgb5 vdd vss sampb dvb g_be_e5 phase_gen_nand2

* sel latches, open in phi1 and while run is low
xen vdd vss sampb run en phase_gen_nand2
xenb vdd vss en enb phase_gen_inv
xls0 vdd vss sel_in0 en enb sel0 phase_gen_latch
xls1 vdd vss sel_in1 en enb sel1 phase_gen_latch
xls2 vdd vss sel_in2 en enb sel2 phase_gen_latch
xls3 vdd vss sel_in3 en enb sel3 phase_gen_latch
xls4 vdd vss sel_in4 en enb sel4 phase_gen_latch
xls5 vdd vss sel_in5 en enb sel5 phase_gen_latch

* Decision latch, set or reset by the comparator during a window of about 9 ns from n5 in phi1, through
* inverters that switch only once an output has fallen below about 0.5 V. A decision that has not
* resolved by then leaves the previous one, which is still a valid transfer, and dv stays put from the
* window's end until the next phi1. It holds through phi2, and after run falls the last transfer stays
* as it is, so vint keeps the residue. Until the first reset it is held at zero.
xw1 vdd vss n5 w1 phase_gen_delay
xw2 vdd vss w1 w2 phase_gen_delay
xw3 vdd vss w2 w3 phase_gen_delay
xsa vdd vss oa sa phase_gen_inv_low
xsb vdd vss ob sb phase_gen_inv_low
xdvs vdd vss n5 w3 sa dvsb phase_gen_nand3
xdvr vdd vss n5 w3 sb dvrb phase_gen_nand3
xdvq vdd vss dvsb dvb dv phase_gen_nand2
xdvqb vdd vss dvrb dv armed dvb phase_gen_nand3
* About 50 fF on each side, so that the simulator's Newton steps across a clock edge's busy time step do
* not carry the latch over (seen at tt with 3 fF: dv flipped at a falling edge with its window shut).
xcdv dv vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdvb dvb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Armed by the first int_rst. It powers up low, which keeps C_int shorted, so the idle state before the
* first start has vint at vcm and not at a rail.
xarm vdd vss int_rst armed armedb phase_gen_nor2
xarmi vdd vss armedb armed phase_gen_inv
xcarmb armedb vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcarm armed vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* C_int reset
xgrn vdd vss int_rst armedb rstn phase_gen_nor2
xgri vdd vss rstn g_rst phase_gen_inv

cwire_ckd ckd vss 3f
cwire_n0 n0 vss 2f
cwire_strobe strobe vss 5f
cwire_en en vss 5f
cwire_enb enb vss 5f
cwire_sampb sampb vss 3f
cwire_dv dv vss 3f
cwire_dvb dvb vss 3f
cwire_gdv1 g_dv_e1 vss 5f
cwire_gdv5 g_dv_e5 vss 5f
cwire_gbe5 g_be_e5 vss 5f
cwire_gbes g_be_vss vss 5f
cwire_gu g_u vss 5f
cwire_gfb g_fb vss 5f
cwire_grst g_rst vss 5f
.ends phase_gen
