alstherm_dem bias start-up after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ptat_bias.sp
.include ../spice/unit_array.sp
.include ../spice/pnp_quad.sp
.param vdd=1.8

* supply, DC value for the operating point and a ramp for the transient
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

xbias vdd 0 vbp vbp vbpc nbias vcm ptat_bias

* core in phase 0, unit currents through the ammeters
xunits vdd 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 out1 out5 unit_array
vout1 out1 e1 0
vout5 out5 e5 0
xpnp e1 e5 0 pnp_quad
rsel0 vdd sel0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 0 1k

* modulator input switches and capacitors on the emitters
xsw1dv e1 vdd c1dv 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1be e1 vdd c1be 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1dv c1dv 0 sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xc1be c1be 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsw5dv e5 vdd c5dv 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5be e5 vdd c5be 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5dv c5dv 0 sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xc5be c5be 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* one nbias mirror of the modulator
xmirror vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rb replica at the same corner and temperature
* A copy of Rb's five segments carries a known current, so Rb is read as V/I. This also follows
* the simulator's own treatment of res_xhigh_po, which has no temperature coefficient in ngspice.
irep 0 rrep 160n
xrep1 rrep rrep1 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep2 rrep1 rrep2 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep3 rrep2 rrep3 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep4 rrep3 rrep4 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep5 rrep4 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35

.control
set num_threads=1
set numdgt=10
option method=gear
save i(vout1) i(vout5) v(xbias.qe1) v(xbias.qe5) v(xbias.qb5) v(rrep)

* reference from the operating point at full supply
* Operating point to 1 uV: the default reltol leaves node voltages up to 0.6 mV off.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=200
op
let i_ref = (i(vout1) + i(vout5))/6
let dvbe = v(xbias.qe5) - v(xbias.qb5) - v(xbias.qe1)
let v_rbeta = v(xbias.qb5)
let rb = v(rrep)/160n
echo "i_ref $&i_ref" > startup_points.txt
echo "dvbe $&dvbe" >> startup_points.txt
echo "v_rbeta $&v_rbeta" >> startup_points.txt
echo "rb $&rb" >> startup_points.txt

* ramp from zero
option reltol=1e-3 vntol=1e-6 abstol=1e-12
tran 0.5u 600u
let i_unit = (i(vout1) + i(vout5))/6
meas tran i_500us find i_unit at=500u
meas tran i_600us find i_unit at=600u
echo "i_500us $&i_500us" >> startup_points.txt
echo "i_600us $&i_600us" >> startup_points.txt
.endc
.end
