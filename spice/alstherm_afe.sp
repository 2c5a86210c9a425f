* alstherm_afe: analog top of the temperature front end
.include ptat_bias.sp
.include bipolar_core.sp
.include sc_integrator.sp
.include comparator.sp
.include phase_gen.sp

.subckt alstherm_afe vdd vss clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 dv vint e1 e5

* bias, loop closed here
xbias vdd vss vbp vbp vbpc nbias vcm ptat_bias

* rotating unit sources and the PNP pair
xcore vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 e1 e5 bipolar_core

* modulator
xfilter vcm vcm_filtered g_rst vss vcm_filter
xint vdd vss e1 e5 vcm_filtered nbias vint vint sn ci g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst sc_integrator
xcmp vdd vss vint ci strobe oa ob comparator
xphase vdd vss clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 oa ob
+ strobe sel0 sel1 sel2 sel3 sel4 sel5 dv g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst phase_gen

* vcm decoupling, 2 pF
xcvcm0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* estimated wiring between blocks
cwire_e1 e1 vss 20f
cwire_e5 e5 vss 20f
cwire_vcm vcm vss 15f
cwire_nbias nbias vss 15f
cwire_vbp vbp vss 20f
cwire_vbpc vbpc vss 20f
cwire_vint vint vss 10f
cwire_sel0 sel0 vss 5f
cwire_sel1 sel1 vss 5f
cwire_sel2 sel2 vss 5f
cwire_sel3 sel3 vss 5f
cwire_sel4 sel4 vss 5f
cwire_sel5 sel5 vss 5f
.ends alstherm_afe
