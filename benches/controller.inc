* alstherm_ctrl in ngspice through d_cosim on Icarus, between analog nets

* The bench's inputs (clk_logic, rst_n, start, dem_mode and nrot) are logic levels of 0 and 1 V. The
* controller takes its clock from clk_logic, which has the clock's timing and sharp edges, so Icarus
* runs on the clock's breakpoints, before the phase generator's edges. dv is read against half of
* the supply that the bench applies.
bctrl_dv ctrl_level_dv 0 v = 0.5 + v(dv) - 0.5*v(vdd)
actrl_in [clk_logic rst_n start dem_mode nrot9 nrot8 nrot7 nrot6 nrot5 nrot4 nrot3 nrot2 nrot1
+ nrot0] [ctrl_clk ctrl_rst_n ctrl_start ctrl_dem_mode ctrl_nrot9 ctrl_nrot8 ctrl_nrot7 ctrl_nrot6
+ ctrl_nrot5 ctrl_nrot4 ctrl_nrot3 ctrl_nrot2 ctrl_nrot1 ctrl_nrot0] ctrl_adc
.model ctrl_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n

* dv reaches the controller 1 us late, well inside phi1 and 19 us before the edge that counts it. Icarus
* cannot step back in time, and a step that the analog solver rejects inside the phase generator's
* edges made it take a clock edge twice.
actrl_dv [ctrl_level_dv] [ctrl_dv] ctrl_adc_dv
.model ctrl_adc_dv adc_bridge in_low=0.5 in_high=0.5 rise_delay=1u fall_delay=1u

* Nodes map to the vectors MSB first (clk is inputs[14], count0 is outputs[0]).
* Icarus runs once per ngspice process, so a second tran, with or without reset, leaves every
* output low, and a second d_cosim instance on Icarus crashes ngspice.
actrl [ctrl_clk ctrl_rst_n ctrl_start ctrl_dem_mode ctrl_dv ctrl_nrot9 ctrl_nrot8 ctrl_nrot7
+ ctrl_nrot6 ctrl_nrot5 ctrl_nrot4 ctrl_nrot3 ctrl_nrot2 ctrl_nrot1 ctrl_nrot0]
+ [ctrl_sel_in5 ctrl_sel_in4 ctrl_sel_in3 ctrl_sel_in2 ctrl_sel_in1 ctrl_sel_in0 ctrl_int_rst
+ ctrl_run ctrl_busy ctrl_done ctrl_bad_length ctrl_count11 ctrl_count10 ctrl_count9 ctrl_count8
+ ctrl_count7 ctrl_count6 ctrl_count5 ctrl_count4 ctrl_count3 ctrl_count2 ctrl_count1 ctrl_count0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/alstherm_ctrl_cosim.vvp"]

* Output drivers at the supply that the bench applies, 1 kOhm each. Each dac output is loaded, because
* an unloaded one took Newton about 25 iterations a step where the circuit was at rest.
actrl_out [ctrl_sel_in5 ctrl_sel_in4 ctrl_sel_in3 ctrl_sel_in2 ctrl_sel_in1 ctrl_sel_in0
+ ctrl_int_rst ctrl_run ctrl_count11 ctrl_count10 ctrl_count9 ctrl_count8 ctrl_count7 ctrl_count6
+ ctrl_count5 ctrl_count4 ctrl_count3 ctrl_count2 ctrl_count1 ctrl_count0]
+ [ctrl_unit_sel_in5 ctrl_unit_sel_in4 ctrl_unit_sel_in3 ctrl_unit_sel_in2 ctrl_unit_sel_in1
+ ctrl_unit_sel_in0 ctrl_unit_int_rst ctrl_unit_run ctrl_unit_count11 ctrl_unit_count10
+ ctrl_unit_count9 ctrl_unit_count8 ctrl_unit_count7 ctrl_unit_count6 ctrl_unit_count5
+ ctrl_unit_count4 ctrl_unit_count3 ctrl_unit_count2 ctrl_unit_count1 ctrl_unit_count0] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
rctrl_unit_sel_in5 ctrl_unit_sel_in5 0 1k
bctrl_sel_in5 ctrl_drv_sel_in5 0 v = v(ctrl_unit_sel_in5)*v(vdd)
rctrl_sel_in5 ctrl_drv_sel_in5 sel_in5 1k
rctrl_unit_sel_in4 ctrl_unit_sel_in4 0 1k
bctrl_sel_in4 ctrl_drv_sel_in4 0 v = v(ctrl_unit_sel_in4)*v(vdd)
rctrl_sel_in4 ctrl_drv_sel_in4 sel_in4 1k
rctrl_unit_sel_in3 ctrl_unit_sel_in3 0 1k
bctrl_sel_in3 ctrl_drv_sel_in3 0 v = v(ctrl_unit_sel_in3)*v(vdd)
rctrl_sel_in3 ctrl_drv_sel_in3 sel_in3 1k
rctrl_unit_sel_in2 ctrl_unit_sel_in2 0 1k
bctrl_sel_in2 ctrl_drv_sel_in2 0 v = v(ctrl_unit_sel_in2)*v(vdd)
rctrl_sel_in2 ctrl_drv_sel_in2 sel_in2 1k
rctrl_unit_sel_in1 ctrl_unit_sel_in1 0 1k
bctrl_sel_in1 ctrl_drv_sel_in1 0 v = v(ctrl_unit_sel_in1)*v(vdd)
rctrl_sel_in1 ctrl_drv_sel_in1 sel_in1 1k
rctrl_unit_sel_in0 ctrl_unit_sel_in0 0 1k
bctrl_sel_in0 ctrl_drv_sel_in0 0 v = v(ctrl_unit_sel_in0)*v(vdd)
rctrl_sel_in0 ctrl_drv_sel_in0 sel_in0 1k
rctrl_unit_int_rst ctrl_unit_int_rst 0 1k
bctrl_int_rst ctrl_drv_int_rst 0 v = v(ctrl_unit_int_rst)*v(vdd)
rctrl_int_rst ctrl_drv_int_rst int_rst 1k
rctrl_unit_run ctrl_unit_run 0 1k
bctrl_run ctrl_drv_run 0 v = v(ctrl_unit_run)*v(vdd)
rctrl_run ctrl_drv_run run 1k
rctrl_unit_count11 ctrl_unit_count11 0 1k
bctrl_count11 ctrl_drv_count11 0 v = v(ctrl_unit_count11)*v(vdd)
rctrl_count11 ctrl_drv_count11 count11 1k
rctrl_unit_count10 ctrl_unit_count10 0 1k
bctrl_count10 ctrl_drv_count10 0 v = v(ctrl_unit_count10)*v(vdd)
rctrl_count10 ctrl_drv_count10 count10 1k
rctrl_unit_count9 ctrl_unit_count9 0 1k
bctrl_count9 ctrl_drv_count9 0 v = v(ctrl_unit_count9)*v(vdd)
rctrl_count9 ctrl_drv_count9 count9 1k
rctrl_unit_count8 ctrl_unit_count8 0 1k
bctrl_count8 ctrl_drv_count8 0 v = v(ctrl_unit_count8)*v(vdd)
rctrl_count8 ctrl_drv_count8 count8 1k
rctrl_unit_count7 ctrl_unit_count7 0 1k
bctrl_count7 ctrl_drv_count7 0 v = v(ctrl_unit_count7)*v(vdd)
rctrl_count7 ctrl_drv_count7 count7 1k
rctrl_unit_count6 ctrl_unit_count6 0 1k
bctrl_count6 ctrl_drv_count6 0 v = v(ctrl_unit_count6)*v(vdd)
rctrl_count6 ctrl_drv_count6 count6 1k
rctrl_unit_count5 ctrl_unit_count5 0 1k
bctrl_count5 ctrl_drv_count5 0 v = v(ctrl_unit_count5)*v(vdd)
rctrl_count5 ctrl_drv_count5 count5 1k
rctrl_unit_count4 ctrl_unit_count4 0 1k
bctrl_count4 ctrl_drv_count4 0 v = v(ctrl_unit_count4)*v(vdd)
rctrl_count4 ctrl_drv_count4 count4 1k
rctrl_unit_count3 ctrl_unit_count3 0 1k
bctrl_count3 ctrl_drv_count3 0 v = v(ctrl_unit_count3)*v(vdd)
rctrl_count3 ctrl_drv_count3 count3 1k
rctrl_unit_count2 ctrl_unit_count2 0 1k
bctrl_count2 ctrl_drv_count2 0 v = v(ctrl_unit_count2)*v(vdd)
rctrl_count2 ctrl_drv_count2 count2 1k
rctrl_unit_count1 ctrl_unit_count1 0 1k
bctrl_count1 ctrl_drv_count1 0 v = v(ctrl_unit_count1)*v(vdd)
rctrl_count1 ctrl_drv_count1 count1 1k
rctrl_unit_count0 ctrl_unit_count0 0 1k
bctrl_count0 ctrl_drv_count0 0 v = v(ctrl_unit_count0)*v(vdd)
rctrl_count0 ctrl_drv_count0 count0 1k
