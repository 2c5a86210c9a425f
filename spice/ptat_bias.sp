* ptat_bias: PTAT/R bias with cascoded pfet mirrors, start-up, vcm and nbias

.include bias_ota.sp

.subckt ptat_bias vdd vss ota_out vbp vbpc nbias vcm

xota vdd vss tap1 tap5 ota_out nbias bias_ota

* I_u leg
xmu1s1 u1_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ three 3.3/20 in series, gm/ID 6.4, the W/L and gate area of a unit_array source
xmu1s2 u1_b vbp u1_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu1s3 u1_c vbp u1_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu1c tap1 vbpc u1_c u1_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17, body on source

* 5*I_u leg, five units one by one
xmu5as1 u5a_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5as2 u5a_b vbp u5a_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5as3 u5a_c vbp u5a_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5ac tap5 vbpc u5a_c u5a_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu5bs1 u5b_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5bs2 u5b_b vbp u5b_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5bs3 u5b_c vbp u5b_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5bc tap5 vbpc u5b_c u5b_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu5cs1 u5c_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5cs2 u5c_b vbp u5c_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5cs3 u5c_c vbp u5c_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5cc tap5 vbpc u5c_c u5c_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu5ds1 u5d_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5ds2 u5d_b vbp u5d_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5ds3 u5d_c vbp u5d_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5dc tap5 vbpc u5d_c u5d_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu5es1 u5e_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5es2 u5e_b vbp u5e_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5es3 u5e_c vbp u5e_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmu5ec tap5 vbpc u5e_c u5e_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nbias diode with the vcm resistor above it
* vcm = VGS + 5.6*dVBE sits near 0.8 V at every corner and does not follow the supply.
xmuns1 un_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmuns2 un_b vbp un_a vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmuns3 un_c vbp un_b vdd sky130_fd_pr__pfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmunc vcm vbpc un_c un_c sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvcm vcm nbias vss sky130_fd_pr__res_high_po w=0.35 l=1445  $ 1.44 MOhm, 5.6 Rb
xmn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 21, the modulator mirrors from it

* cascode gate
* A fifth of the unit's W/L at half its current puts vbpc 0.15 to 0.23 V below vbp, which leaves
* each unit source 0.4 V of VSD. The diode is 0.84/100 rather than 3.3/300, because the narrow device
* needs less VSG; the two agree within 7 mV on vbp - vbpc at every corner from 0 to 70 C.
xmpc1 pc_1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc2 pc_2 vbpc pc_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc3 pc_3 vbpc pc_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc4 pc_4 vbpc pc_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc5 vbpc vbpc pc_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc vbpc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the nbias diode, I_u/2

* tap lifts, R_L = Rb in res_high_po, so both taps sit 5*dVBE (0.19 to 0.24 V) above the emitters
* res_high_po here, because res_xhigh_po's voltage-coefficient model admits solutions of megavolts
* across a long chain, and operating points under mismatch landed on them.
xrl1_1 tap1 rl1_1 vss sky130_fd_pr__res_high_po w=0.35 l=259  $ 258.7 kOhm, one R_L
xrl1_2 rl1_1 rl1_2 vss sky130_fd_pr__res_high_po w=0.35 l=259
xrl1_3 rl1_2 rl1_3 vss sky130_fd_pr__res_high_po w=0.35 l=259
xrl1_4 rl1_3 rl1_4 vss sky130_fd_pr__res_high_po w=0.35 l=259
xrl1_5 rl1_4 rbtop vss sky130_fd_pr__res_high_po w=0.35 l=259
xrl5_1 tap5 qe5 vss sky130_fd_pr__res_high_po w=0.35 l=259

* Rb, five equal 51.7 kOhm res_xhigh_po segments, and R_beta, one more
xrb1 rbtop rb_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrb2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrb3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrb4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrb5 rb_4 qe1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrbeta qb5 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=35  $ Rb/5 in the base of Q_b5 cancels beta

* PTAT core
xqb1 vss vss qe1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss qb5 qe5 sky130_fd_pr__pnp_05v5_W3p40L3p40

* start-up, off once vcm is up
* An inverter on vcm drives start. Its pull-up is a 0.42/96 pfet, so that it carries at most 15 nA
* once the bias runs (at ff, 1.98 V, 70 C, where vdd - vcm is 1.16 V), and the pull-down is a 0.42/12
* nfet, which releases near a quarter of I_u. L stays at 16 um or less, because W = 0.42 um with
* L = 20 um stops BSIM4 at ss.
xmsu1 su_1 vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 su_2 vcm su_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3 su_3 vcm su_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu4 su_4 vcm su_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu5 su_5 vcm su_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu6 start vcm su_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd start vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pull-downs are weak on purpose. A hard kick overshoots and the loop then relaxes for hundreds of us.
xms1 vbp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 vbpc start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cwire_vbp vbp vss 5f
cwire_vbpc vbpc vss 5f
cwire_nbias nbias vss 5f

.ends ptat_bias
