* unit_array: six cascoded unit sources of I_u, each steered to out1 or out5

* Each unit is drawn as two half sources at mirrored rows of the array (ABCDEF FEDCBA), so a linear
* gradient across the array cancels within every unit. A half is three 1.65/20 in series, and the
* two halves in parallel keep the unit's 3.3/60 and its 198 um2 of gate.

.subckt unit_array vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 out1 out5

* unit 0
xms0a1 u0_a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88  $ half source, gm/ID 6.4
xms0b1 u0_b1 vbp u0_a1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms0c1 u0_c vbp u0_b1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms0a2 u0_a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms0b2 u0_b2 vbp u0_a2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms0c2 u0_c vbp u0_b2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmc0 u0_d vbpc u0_c u0_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17, body on source
xmt0a out1 sel0_on u0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small for little charge on e1 and e5, triode at VGS >= 0.9 V
xmt0b out5 sel0_off u0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0p sel0_off sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverters
xmi0n sel0_off sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0p sel0_on sel0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb0n sel0_on sel0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 1
xms1a1 u1_a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms1b1 u1_b1 vbp u1_a1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms1c1 u1_c vbp u1_b1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms1a2 u1_a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms1b2 u1_b2 vbp u1_a2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms1c2 u1_c vbp u1_b2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmc1 u1_d vbpc u1_c u1_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1a out1 sel1_on u1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1b out5 sel1_off u1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p sel1_off sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n sel1_off sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p sel1_on sel1_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb1n sel1_on sel1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 2
xms2a1 u2_a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms2b1 u2_b1 vbp u2_a1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms2c1 u2_c vbp u2_b1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms2a2 u2_a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms2b2 u2_b2 vbp u2_a2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms2c2 u2_c vbp u2_b2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmc2 u2_d vbpc u2_c u2_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2a out1 sel2_on u2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2b out5 sel2_off u2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p sel2_off sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n sel2_off sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p sel2_on sel2_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n sel2_on sel2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 3
xms3a1 u3_a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms3b1 u3_b1 vbp u3_a1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms3c1 u3_c vbp u3_b1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms3a2 u3_a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms3b2 u3_b2 vbp u3_a2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms3c2 u3_c vbp u3_b2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmc3 u3_d vbpc u3_c u3_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3a out1 sel3_on u3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3b out5 sel3_off u3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p sel3_off sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n sel3_off sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3p sel3_on sel3_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb3n sel3_on sel3_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 4
xms4a1 u4_a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms4b1 u4_b1 vbp u4_a1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms4c1 u4_c vbp u4_b1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms4a2 u4_a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms4b2 u4_b2 vbp u4_a2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms4c2 u4_c vbp u4_b2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmc4 u4_d vbpc u4_c u4_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4a out1 sel4_on u4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4b out5 sel4_off u4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4p sel4_off sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi4n sel4_off sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4p sel4_on sel4_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb4n sel4_on sel4_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 5
xms5a1 u5_a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms5b1 u5_b1 vbp u5_a1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms5c1 u5_c vbp u5_b1 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms5a2 u5_a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms5b2 u5_b2 vbp u5_a2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xms5c2 u5_c vbp u5_b2 vdd sky130_fd_pr__pfet_01v8 w=1.65 l=20 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmc5 u5_d vbpc u5_c u5_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5a out1 sel5_on u5_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt5b out5 sel5_off u5_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5p sel5_off sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi5n sel5_off sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb5p sel5_on sel5_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb5n sel5_on sel5_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends unit_array
