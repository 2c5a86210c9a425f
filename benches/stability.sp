alstherm_dem loop stability and headroom
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ptat_bias.sp
.include ../spice/bipolar_core.sp
.param vdd=1.8

vsup vdd 0 {vdd}
vidd_bias vdd vdd_bias 0

* bias loop broken at the mirror gates for Tian's probe
xbias vdd_bias 0 ota_out vbp vbpc nbias vcm ptat_bias
vprobe ota_out vbp dc 0 ac 0
iprobe 0 ota_out dc 0 ac 0

* core in phase 0
xcore vdd 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 e1 e5 bipolar_core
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

* nbias and vcm loads of the modulator
xmirror vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
set numdgt=6
option method=gear
* Operating points to 1 uV: the default reltol leaves e1 and e5 up to 0.6 mV off.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=200

* operating point and headroom, VDS - VDSAT in volts
save v(e1) v(e5) v(vbp) v(vbpc) v(vcm) v(ota_out) i(vprobe) i(vidd_bias)
op
if (v(e5) - v(e1) < 0.02) | (v(e5) - v(e1) > 0.06) | (v(vbp) < 0.05)
  echo "Error: false operating point"
end
let op_bias_pair_v = abs(@m.xbias.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let op_bias_tail_v = abs(@m.xbias.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let op_bias_leg_source_v = abs(@m.xbias.xmu1s3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmu1s3.msky130_fd_pr__pfet_01v8[vdsat])
let op_bias_leg_cascode_v = abs(@m.xbias.xmu1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmu1c.msky130_fd_pr__pfet_01v8[vdsat])
let op_unit_source_v = abs(@m.xcore.xunits.xms1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xunits.xms1c.msky130_fd_pr__pfet_01v8[vdsat])
let op_unit_cascode_v = abs(@m.xcore.xunits.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xunits.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let op_vbp_v = v(vbp)
let op_vbpc_v = v(vbpc)
let op_vcm_v = v(vcm)
let op_e1_v = v(e1)
let op_e5_v = v(e5)
let op_bias_idd_ua = i(vidd_bias)*1e6
print op_bias_pair_v op_bias_tail_v op_bias_leg_source_v op_bias_leg_cascode_v op_unit_source_v op_unit_cascode_v
print op_vbp_v op_vbpc_v op_vcm_v op_e1_v op_e5_v op_bias_idd_ua

* Tian's probe: voltage injection, then current injection
* The plots are named through variables, so more ac runs can be added before or after these.
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 0.01 10meg
set bias_vplot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 0.01 10meg
set bias_iplot = $curplot
alter @iprobe[acmag]=0
let bias_loop = -1/(1-1/(2*({$bias_vplot}.i(vprobe)*{$bias_iplot}.v(ota_out)-{$bias_vplot}.v(ota_out)*{$bias_iplot}.i(vprobe))+{$bias_vplot}.v(ota_out)+{$bias_iplot}.i(vprobe)))
let bias_loop_db = db(bias_loop)
let bias_loop_deg = cph(bias_loop)*180/pi
meas ac bias_fc when bias_loop_db=0 fall=1
meas ac bias_phase find bias_loop_deg when bias_loop_db=0 fall=1
let bias_pm_deg = 180 + bias_phase
let bias_dc_gain_db = bias_loop_db[0]
print bias_pm_deg bias_dc_gain_db
.endc
.end
