alstherm_dem loop stability and headroom
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ptat_bias.sp
.include ../spice/unit_array.sp
.include ../spice/pnp_quad.sp
.include ../spice/sc_integrator.sp
.include ../spice/comparator.sp
.include guesses.inc

vsup vdd 0 {vdd}
vidd_bias vdd vdd_bias 0

* bias loop broken at the mirror gates for Tian's probe
xbias vdd_bias 0 ota_out vbp vbpc nbias vcm ptat_bias
vprobe ota_out vbp dc 0 ac 0
iprobe 0 ota_out dc 0 ac 0

* core in phase 0, emitter currents through the ammeters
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

* nbias and vcm loads of the modulator
xmirror vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* one vcm filter, as in alstherm_afe, with its switch open as in a conversion, feeding every copy below
xfilter vcm vcm_filtered 0 0 vcm_filter


* Integrator in its three feedback configurations, each a copy of sc_integrator with its switches held,
* on the bias above, and the loop broken between the OTA's output and vint for Tian's probe: p1 samples
* (unity gain through u), p2h and p2l transfer through C_int with vint held 0.2 V above and below vcm by a
* 1 GOhm DC path to the summing node. Each carries the comparator and the estimated wiring of vint.
ve1 e1s 0 0.5986
ve5 e5s 0 0.640

* p1
xint_p1 vdd 0 e1_p1 e5_p1 vcm_filtered nbias out_p1 vint_p1 sn_p1 ci_p1 vdd 0 vdd 0 vdd 0 0 sc_integrator
vprobe_p1 vint_p1 out_p1 dc 0 ac 0
iprobe_p1 0 vint_p1 dc 0 ac 0
xcmp_p1 vdd 0 vint_p1 ci_p1 0 oa_p1 ob_p1 comparator
cw_vint_p1 vint_p1 0 10f
re1_p1 e1s e1_p1 190k
re5_p1 e5s e5_p1 40k
ce1_p1 e1_p1 0 0.5p
ce5_p1 e5_p1 0 0.5p

* p2h
xint_p2h vdd 0 e1_p2h e5_p2h vcm_filtered nbias out_p2h vint_p2h sn_p2h ci_p2h 0 vdd vdd 0 0 vdd 0 sc_integrator
vprobe_p2h vint_p2h out_p2h dc 0 ac 0
iprobe_p2h 0 vint_p2h dc 0 ac 0
xcmp_p2h vdd 0 vint_p2h ci_p2h 0 oa_p2h ob_p2h comparator
cw_vint_p2h vint_p2h 0 10f
re1_p2h e1s e1_p2h 190k
re5_p2h e5s e5_p2h 40k
ce1_p2h e1_p2h 0 0.5p
ce5_p2h e5_p2h 0 0.5p
vshift_p2h vint_p2h vdc_p2h 0.2
rdc_p2h vdc_p2h sn_p2h 1e9

* p2l
xint_p2l vdd 0 e1_p2l e5_p2l vcm_filtered nbias out_p2l vint_p2l sn_p2l ci_p2l 0 vdd vdd 0 0 vdd 0 sc_integrator
vprobe_p2l vint_p2l out_p2l dc 0 ac 0
iprobe_p2l 0 vint_p2l dc 0 ac 0
xcmp_p2l vdd 0 vint_p2l ci_p2l 0 oa_p2l ob_p2l comparator
cw_vint_p2l vint_p2l 0 10f
re1_p2l e1s e1_p2l 190k
re5_p2l e5s e5_p2l 40k
ce1_p2l e1_p2l 0 0.5p
ce5_p2l e5_p2l 0 0.5p
vshift_p2l vint_p2l vdc_p2l -0.2
rdc_p2l vdc_p2l sn_p2l 1e9

* Operating point to 1 uV. gmin stepping stays on here because the integrator copies have no starting
* guesses; the bias check below catches a false state, and the transient operating point stays off.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500

.control
set num_threads=1
set numdgt=6
optran 1 0 0 0 1u 0

* guesses for this supply and temperature
let level = @vsup[dc]
if abs(@vguess_vdd[dc] - level) > 1e-6
  echo "Error: no starting guesses for a supply of $&level V"
  quit 1
end
alterparam guess_temp = $temp
reset
if abs(@vguess_temp[dc] - $temp) > 1e-9
  echo "Error: the starting guesses are not those of $temp C"
  quit 1
end
option method=gear

* operating point and headroom, VDS - VDSAT in volts
save v(vdd) v(e1) v(e5) v(vbp) v(vbpc) v(vcm) v(xunits.u1_b) v(xunits.u1_c) v(xunits.u1_d) v(ota_out) i(vprobe) i(vidd_bias) v(xbias.qe1) v(xbias.qe5) v(xbias.qb5)
save v(out_p1) v(vint_p1) i(vprobe_p1) v(out_p2h) v(vint_p2h) i(vprobe_p2h) v(out_p2l) v(vint_p2l) i(vprobe_p2l)
op
if abs(v(vdd) - level) > 1e-6
  echo "Error: vdd is not the applied $&level V"
  quit 1
end
let bias_dvbe = v(xbias.qe5) - v(xbias.qb5) - v(xbias.qe1)
if (bias_dvbe < 0.02) | (bias_dvbe > 0.06) | (v(e5) - v(e1) < 0.02) | (v(e5) - v(e1) > 0.06) | (v(vbp) < 0.05) | (v(vcm) < 0.4) | (v(vcm) > 1.2)
  echo "Error: false operating point"
  quit 1
end
let op_bias_pair_v = abs(@m.xbias.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let op_bias_tail_v = abs(@m.xbias.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let op_bias_leg_source_v = abs(@m.xbias.xmu1s3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmu1s3.msky130_fd_pr__pfet_01v8[vdsat])
let op_bias_leg_cascode_v = abs(@m.xbias.xmu1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmu1c.msky130_fd_pr__pfet_01v8[vdsat])
* The drawn core's devices are renumbered by extraction, so its margins come from node voltages, less
* the VDSAT of the bias leg's device that shares the gate and the current.
let op_unit_source_v = v(xunits.u1_b) - v(xunits.u1_c) - abs(@m.xbias.xmu1s3.msky130_fd_pr__pfet_01v8[vdsat])
let op_unit_cascode_v = v(xunits.u1_c) - v(xunits.u1_d) - abs(@m.xbias.xmu1c.msky130_fd_pr__pfet_01v8[vdsat])
let op_vbp_v = v(vbp)
let op_vbpc_v = v(vbpc)
let op_vcm_v = v(vcm)
let op_e1_v = v(e1)
let op_e5_v = v(e5)
let op_bias_idd_ua = i(vidd_bias)*1e6
print op_bias_pair_v op_bias_tail_v op_bias_leg_source_v op_bias_leg_cascode_v op_unit_source_v op_unit_cascode_v
print op_vbp_v op_vbpc_v op_vcm_v op_e1_v op_e5_v op_bias_idd_ua
let op_srcr_p2h = @m.xint_p2h.xota.xsrcr.msky130_fd_pr__pfet_01v8[vds] - @m.xint_p2h.xota.xsrcr.msky130_fd_pr__pfet_01v8[vdsat]
echo op_int_ota_srcr_margin_high_v = $&op_srcr_p2h
let op_cpr_p2h = @m.xint_p2h.xota.xcpr.msky130_fd_pr__pfet_01v8[vds] - @m.xint_p2h.xota.xcpr.msky130_fd_pr__pfet_01v8[vdsat]
echo op_int_ota_cpr_margin_high_v = $&op_cpr_p2h
let op_cnr_p2l = @m.xint_p2l.xota.xcnr.msky130_fd_pr__nfet_01v8[vds] - @m.xint_p2l.xota.xcnr.msky130_fd_pr__nfet_01v8[vdsat]
echo op_int_ota_cnr_margin_low_v = $&op_cnr_p2l
let op_mnr_p2l = @m.xint_p2l.xota.xmnr.msky130_fd_pr__nfet_01v8[vds] - @m.xint_p2l.xota.xmnr.msky130_fd_pr__nfet_01v8[vdsat]
echo op_int_ota_mnr_margin_low_v = $&op_mnr_p2l
let op_vint_p1_v = v(vint_p1)
let op_vint_p2h_v = v(vint_p2h)
let op_vint_p2l_v = v(vint_p2l)
print op_vint_p1_v op_vint_p2h_v op_vint_p2l_v
let op_xsu_vov = @m.xint_p1.xsu.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xint_p1.xsu.msky130_fd_pr__nfet_01v8_lvt[vth]
echo op_u_switch_vov_v = $&op_xsu_vov
let op_xsfb_vov = @m.xint_p2h.xsfb.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xint_p2h.xsfb.msky130_fd_pr__nfet_01v8_lvt[vth]
echo op_fb_switch_vov_v = $&op_xsfb_vov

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

* integrator loops
alter @vprobe_p1[acmag] = 1
alter @iprobe_p1[acmag] = 0
alter @vprobe_p2h[acmag] = 1
alter @iprobe_p2h[acmag] = 0
alter @vprobe_p2l[acmag] = 1
alter @iprobe_p2l[acmag] = 0
ac dec 40 10 100meg
set int_vplot = $curplot
alter @vprobe_p1[acmag] = 0
alter @iprobe_p1[acmag] = 1
alter @vprobe_p2h[acmag] = 0
alter @iprobe_p2h[acmag] = 1
alter @vprobe_p2l[acmag] = 0
alter @iprobe_p2l[acmag] = 1
ac dec 40 10 100meg
set int_iplot = $curplot
let tv_p1 = -{$int_vplot}.v(out_p1) / {$int_vplot}.v(vint_p1)
let ia_p1 = -{$int_iplot}.i(vprobe_p1)
let ti_p1 = -ia_p1 / (ia_p1 + 1)
let t_p1 = (tv_p1 * ti_p1 - 1) / (tv_p1 + ti_p1 + 2)
let mag_p1 = db(t_p1)
let ph_p1 = 180 / pi * cph(t_p1)
meas ac ugf_p1 when mag_p1 = 0
meas ac phu_p1 find ph_p1 when mag_p1 = 0
meas ac a0_p1 find mag_p1 at = 10
let pm_p1 = 180 + phu_p1
echo integrator_pm_p1_deg = $&pm_p1
echo integrator_ugf_p1_hz = $&ugf_p1
echo integrator_loop_gain_p1_db = $&a0_p1
let tv_p2h = -{$int_vplot}.v(out_p2h) / {$int_vplot}.v(vint_p2h)
let ia_p2h = -{$int_iplot}.i(vprobe_p2h)
let ti_p2h = -ia_p2h / (ia_p2h + 1)
let t_p2h = (tv_p2h * ti_p2h - 1) / (tv_p2h + ti_p2h + 2)
let mag_p2h = db(t_p2h)
let ph_p2h = 180 / pi * cph(t_p2h)
meas ac ugf_p2h when mag_p2h = 0
meas ac phu_p2h find ph_p2h when mag_p2h = 0
meas ac a0_p2h find mag_p2h at = 10
let pm_p2h = 180 + phu_p2h
echo integrator_pm_p2h_deg = $&pm_p2h
echo integrator_ugf_p2h_hz = $&ugf_p2h
echo integrator_loop_gain_p2h_db = $&a0_p2h
let tv_p2l = -{$int_vplot}.v(out_p2l) / {$int_vplot}.v(vint_p2l)
let ia_p2l = -{$int_iplot}.i(vprobe_p2l)
let ti_p2l = -ia_p2l / (ia_p2l + 1)
let t_p2l = (tv_p2l * ti_p2l - 1) / (tv_p2l + ti_p2l + 2)
let mag_p2l = db(t_p2l)
let ph_p2l = 180 / pi * cph(t_p2l)
meas ac ugf_p2l when mag_p2l = 0
meas ac phu_p2l find ph_p2l when mag_p2l = 0
meas ac a0_p2l find mag_p2l at = 10
let pm_p2l = 180 + phu_p2l
echo integrator_pm_p2l_deg = $&pm_p2l
echo integrator_ugf_p2l_hz = $&ugf_p2l
echo integrator_loop_gain_p2l_db = $&a0_p2l
let pm = min(vecmin(pm_p1), min(vecmin(pm_p2h), vecmin(pm_p2l)))
echo integrator_pm_deg = $&pm
.endc
.end
