* alstherm_ctrl in ngspice through d_cosim on Icarus, between analog nets

* thresholds at half supply
actrl_in [clk rst_n start dem_mode dv nrot9 nrot8 nrot7 nrot6 nrot5 nrot4 nrot3 nrot2 nrot1 nrot0]
+ [ctrl_clk ctrl_rst_n ctrl_start ctrl_dem_mode ctrl_dv ctrl_nrot9 ctrl_nrot8 ctrl_nrot7 ctrl_nrot6
+ ctrl_nrot5 ctrl_nrot4 ctrl_nrot3 ctrl_nrot2 ctrl_nrot1 ctrl_nrot0] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* Nodes map to the vectors MSB first (clk is inputs[14], count0 is outputs[0]).
* Icarus runs once per ngspice process, so a second tran, with or without reset, leaves every
* output low, and a second d_cosim instance on Icarus crashes ngspice.
actrl [ctrl_clk ctrl_rst_n ctrl_start ctrl_dem_mode ctrl_dv ctrl_nrot9 ctrl_nrot8 ctrl_nrot7 ctrl_nrot6
+ ctrl_nrot5 ctrl_nrot4 ctrl_nrot3 ctrl_nrot2 ctrl_nrot1 ctrl_nrot0]
+ [ctrl_sel_in5 ctrl_sel_in4 ctrl_sel_in3 ctrl_sel_in2 ctrl_sel_in1 ctrl_sel_in0
+ ctrl_int_rst ctrl_run ctrl_busy ctrl_done ctrl_bad_length
+ ctrl_count11 ctrl_count10 ctrl_count9 ctrl_count8 ctrl_count7 ctrl_count6
+ ctrl_count5 ctrl_count4 ctrl_count3 ctrl_count2 ctrl_count1 ctrl_count0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/alstherm_ctrl_cosim.vvp"]

* output drivers, 1 kOhm each
actrl_out [ctrl_sel_in5 ctrl_sel_in4 ctrl_sel_in3 ctrl_sel_in2 ctrl_sel_in1 ctrl_sel_in0
+ ctrl_int_rst ctrl_run ctrl_busy ctrl_done ctrl_bad_length
+ ctrl_count11 ctrl_count10 ctrl_count9 ctrl_count8 ctrl_count7 ctrl_count6
+ ctrl_count5 ctrl_count4 ctrl_count3 ctrl_count2 ctrl_count1 ctrl_count0]
+ [ctrl_drv_sel_in5 ctrl_drv_sel_in4 ctrl_drv_sel_in3 ctrl_drv_sel_in2 ctrl_drv_sel_in1 ctrl_drv_sel_in0
+ ctrl_drv_int_rst ctrl_drv_run ctrl_drv_busy ctrl_drv_done ctrl_drv_bad_length
+ ctrl_drv_count11 ctrl_drv_count10 ctrl_drv_count9 ctrl_drv_count8 ctrl_drv_count7 ctrl_drv_count6
+ ctrl_drv_count5 ctrl_drv_count4 ctrl_drv_count3 ctrl_drv_count2 ctrl_drv_count1 ctrl_drv_count0] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

rctrl_sel_in0 ctrl_drv_sel_in0 sel_in0 1k
rctrl_sel_in1 ctrl_drv_sel_in1 sel_in1 1k
rctrl_sel_in2 ctrl_drv_sel_in2 sel_in2 1k
rctrl_sel_in3 ctrl_drv_sel_in3 sel_in3 1k
rctrl_sel_in4 ctrl_drv_sel_in4 sel_in4 1k
rctrl_sel_in5 ctrl_drv_sel_in5 sel_in5 1k
rctrl_int_rst ctrl_drv_int_rst int_rst 1k
rctrl_run ctrl_drv_run run 1k
rctrl_busy ctrl_drv_busy busy 1k
rctrl_done ctrl_drv_done done 1k
rctrl_bad_length ctrl_drv_bad_length bad_length 1k
rctrl_count0 ctrl_drv_count0 count0 1k
rctrl_count1 ctrl_drv_count1 count1 1k
rctrl_count2 ctrl_drv_count2 count2 1k
rctrl_count3 ctrl_drv_count3 count3 1k
rctrl_count4 ctrl_drv_count4 count4 1k
rctrl_count5 ctrl_drv_count5 count5 1k
rctrl_count6 ctrl_drv_count6 count6 1k
rctrl_count7 ctrl_drv_count7 count7 1k
rctrl_count8 ctrl_drv_count8 count8 1k
rctrl_count9 ctrl_drv_count9 count9 1k
rctrl_count10 ctrl_drv_count10 count10 1k
rctrl_count11 ctrl_drv_count11 count11 1k
