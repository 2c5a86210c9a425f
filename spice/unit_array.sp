* unit_array: six cascoded unit sources of I_u, each steered to out1 or out5

* Each unit is four 3.3/15 in series (3.3/60 and 198 um2 of gate, as the bias's three 3.3/20), drawn
* as two halves at mirrored rows of the array (ABCDEF FEDCBA), so a linear gradient cancels within
* every unit. The halves are in series because a parallel split needs 1.65 um devices, which fall
* in another model bin and carried 13 to 25 % more current than the bias's unit from 0 to 70 C.

.subckt unit_array vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 out1 out5

* unit 0
xms0a u0_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ first half, gm/ID 6.4
xms0b u0_m vbp u0_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms0c u0_b vbp u0_m vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ second half
xms0d u0_c vbp u0_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmc0 u0_d vbpc u0_c u0_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17, body on source
xmt0a out1 sel0_on u0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small for little charge on e1 and e5, triode at VGS >= 0.9 V
xmt0b out5 sel0_off u0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0p sel0_off sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverters
xmi0n sel0_off sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0p sel0_on sel0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb0n sel0_on sel0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 1
xms1a u1_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms1b u1_m vbp u1_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms1c u1_b vbp u1_m vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms1d u1_c vbp u1_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmc1 u1_d vbpc u1_c u1_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1a out1 sel1_on u1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1b out5 sel1_off u1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p sel1_off sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n sel1_off sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p sel1_on sel1_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb1n sel1_on sel1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 2
xms2a u2_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms2b u2_m vbp u2_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms2c u2_b vbp u2_m vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms2d u2_c vbp u2_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmc2 u2_d vbpc u2_c u2_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2a out1 sel2_on u2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2b out5 sel2_off u2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p sel2_off sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n sel2_off sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p sel2_on sel2_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n sel2_on sel2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 3
xms3a u3_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms3b u3_m vbp u3_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms3c u3_b vbp u3_m vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms3d u3_c vbp u3_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmc3 u3_d vbpc u3_c u3_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3a out1 sel3_on u3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3b out5 sel3_off u3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p sel3_off sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n sel3_off sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3p sel3_on sel3_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb3n sel3_on sel3_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 4
xms4a u4_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms4b u4_m vbp u4_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms4c u4_b vbp u4_m vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms4d u4_c vbp u4_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmc4 u4_d vbpc u4_c u4_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4a out1 sel4_on u4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4b out5 sel4_off u4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4p sel4_off sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi4n sel4_off sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4p sel4_on sel4_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb4n sel4_on sel4_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 5
xms5a u5_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms5b u5_m vbp u5_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms5c u5_b vbp u5_m vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xms5d u5_c vbp u5_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmc5 u5_d vbpc u5_c u5_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5a out1 sel5_on u5_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt5b out5 sel5_off u5_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5p sel5_off sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi5n sel5_off sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb5p sel5_on sel5_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb5n sel5_on sel5_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends unit_array
