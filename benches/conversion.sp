alstherm_dem conversion: whole circuit and controller, one 96-cycle conversion after power-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/alstherm_afe.sp

* Supply ramp from 0 V, as the chip powers up, so no node needs a starting guess. The run starts
* from 0 V everywhere (uic), because an operating point at 0 V made res_xhigh_po's model overflow.
vsup vdd 0 pwl(0 0 10u {vdd})

* 50 kHz clock through 1 kOhm, 10 ns edges, swinging to the supply. It starts at 400 us, once the bias
* has settled, and the controller takes the same clock as a logic level.
vclk clk_unit 0 pulse(0 1 400u 10n 10n 9.99u 20u)
bclk clk_source 0 v = v(clk_unit) * v(vdd)
rclk clk_source clk 1k
vclk_logic clk_logic 0 pulse(0 1 400.005u 1p 1p 10u 20u)

* controller inputs in logic levels: reset from 1 ns, released at 390 us, one start across the edge at
* 440 us, n_rot = 16, shuffled order
vrst rst_n 0 pwl(0 1 1n 1 2n 0 390u 0 390.01u 1)
vstart start 0 pwl(0 0 435u 0 435.01u 1 445u 1 445.01u 0)
vdem dem_mode 0 0
vnrot0 nrot0 0 0
vnrot1 nrot1 0 0
vnrot2 nrot2 0 0
vnrot3 nrot3 0 0
vnrot4 nrot4 0 1
vnrot5 nrot5 0 0
vnrot6 nrot6 0 0
vnrot7 nrot7 0 0
vnrot8 nrot8 0 0
vnrot9 nrot9 0 0

.csparam supply_end={vdd}
.tran 1u 2390u 0 20u uic
.include whole_circuit.inc
.end
