* bias and core with the modulator's loads, shared by the error, ratio and startup benches and the guess generator
* The deck supplies vsup and the sel drives vsel0 to vsel5 (on seldrv0 to seldrv5).

xbias vdd 0 vbp vbp vbpc nbias vcm ptat_bias

* core, emitter currents through the ammeters
xunits vdd 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 out1 out5 unit_array
vout1 out1 e1 0
vout5 out5 e5 0
xpnp e1 e5 0 pnp_quad

* rotation pointer through 1 kOhm
rsel0 seldrv0 sel0 1k
rsel1 seldrv1 sel1 1k
rsel2 seldrv2 sel2 1k
rsel3 seldrv3 sel3 1k
rsel4 seldrv4 sel4 1k
rsel5 seldrv5 sel5 1k

* modulator input switches and capacitors on the emitters
xsw1dv e1 vdd c1dv 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1be e1 vdd c1be 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1dv c1dv 0 sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xc1be c1be 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsw5dv e5 vdd c5dv 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5be e5 vdd c5be 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5dv c5dv 0 sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xc5be c5be 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* nbias mirror of the modulator
xmirror vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
