alstherm_dem conversion: whole circuit and controller, one 96-cycle conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/alstherm_afe.sp
.param vdd=1.8

* supply, its current measured by the source
vsup vdd 0 {vdd}

* 50 kHz clock through 1 kOhm, 10 ns edges, first rise at 10 us
vclk clk_source 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
rclk clk_source clk 1k

* controller inputs: reset released, one start across the edge at 50 us, n_rot = 16, barrel order
vrst rst_n 0 pwl(0 0 15u 0 15.01u {vdd})
vstart start 0 pwl(0 0 45u 0 45.01u {vdd} 55u {vdd} 55.01u 0)
vdem dem_mode 0 0
vnrot0 nrot0 0 0
vnrot1 nrot1 0 0
vnrot2 nrot2 0 0
vnrot3 nrot3 0 0
vnrot4 nrot4 0 {vdd}
vnrot5 nrot5 0 0
vnrot6 nrot6 0 0
vnrot7 nrot7 0 0
vnrot8 nrot8 0 0
vnrot9 nrot9 0 0
.tran 50n 2000u
.include whole_circuit.inc
.end
