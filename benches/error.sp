alstherm_dem emitter voltages over temperature and rotation phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ptat_bias.sp
.include ../spice/bipolar_core.sp
.param vdd=1.8

vsup vdd 0 {vdd}
xbias vdd 0 vbp vbp vbpc nbias vcm ptat_bias
xcore vdd 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 e1 e5 bipolar_core

* rotation pointer, one-hot, set for each phase below
vsel0 seldrv0 0 {vdd}
vsel1 seldrv1 0 0
vsel2 seldrv2 0 0
vsel3 seldrv3 0 0
vsel4 seldrv4 0 0
vsel5 seldrv5 0 0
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

.control
set num_threads=1
* Operating points to 1 uV: the default reltol leaves e1 and e5 up to 0.6 mV off.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=200
* Where Newton fails, power up in a 1 ms transient rather than gmin stepping, which can carry a
* res_xhigh_po segment into overflow or onto a false state.
optran 1 0 0 1u 1m 100u
save v(e1) v(e5) v(vbp) v(vcm)
let level = @vsup[dc]
echo "# temp_c phase e1_v e5_v" > error_nodes.txt

* One temperature sweep for each phase, so that each point starts from its neighbour's solution. Fresh
* operating points at every point sometimes sent a res_xhigh_po segment into overflow while gmin stepping.
foreach phase 0 1 2 3 4 5
  foreach k 0 1 2 3 4 5
    alter vsel$k dc=0
  end
  alter vsel$phase dc=$&level
  dc temp 0 70 5
  let delta = v(e5) - v(e1)
  * vcm too: gmin stepping can leave res_xhigh_po's voltage coefficient with xrvcm negative and vcm
  * kilovolts below ground while dVBE and vbp still look right
  if (minimum(delta) < 0.02) | (maximum(delta) > 0.06) | (minimum(v(vbp)) < 0.05) | (minimum(v(vcm)) < 0.4) | (maximum(v(vcm)) > 1.2)
    echo "Error: false operating point in phase $phase"
  end
  let temps = vector(15) * 5
  let e1_v = v(e1)
  let e5_v = v(e5)
  let point = 0
  while point < length(temps)
    let temp_c = temps[point]
    let e1_now = e1_v[point]
    let e5_now = e5_v[point]
    echo "$&temp_c $phase $&e1_now $&e5_now" >> error_nodes.txt
    let point = point + 1
  end
  destroy
end
.endc
.end
