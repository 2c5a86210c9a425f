alstherm_dem supply: whole circuit and controller, a 24-cycle conversion at 1.62 V and one at 1.98 V, 25 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/alstherm_afe.sp
.param vdd=1.8

* supply: 1.62 V for the first conversion, then 10 us up to 1.98 V and 240 us to settle before the second
.param vlow=1.62 vhigh=1.98
vsup vdd 0 pwl(0 {vlow} 600u {vlow} 610u {vhigh})

* 50 kHz clock through 1 kOhm, 10 ns edges, first rise at 10 us, swinging to the supply as it steps
vclk clk_unit 0 pulse(0 1 10u 10n 10n 9.99u 20u)
bclk clk_source 0 v = v(clk_unit) * v(vdd)
rclk clk_source clk 1k

* controller inputs: reset released, starts across the edges at 50 us and 850 us, n_rot = 4, barrel order
* Two 96-cycle conversions cost about twice the conversion bench's 37 CPU-minutes, so this bench converts
* 24 cycles each time. The residue removes the quantisation, and a supply shift of the charge per cycle
* shows the same in 24 cycles as in 96.
vrst rst_n 0 pwl(0 0 15u 0 15.01u {vdd})
vstart start 0 pwl(0 0 45u 0 45.01u {vdd} 55u {vdd} 55.01u 0 845u 0 845.01u {vdd} 855u {vdd} 855.01u 0)
vdem dem_mode 0 0
vnrot0 nrot0 0 0
vnrot1 nrot1 0 0
vnrot2 nrot2 0 {vdd}
vnrot3 nrot3 0 0
vnrot4 nrot4 0 0
vnrot5 nrot5 0 0
vnrot6 nrot6 0 0
vnrot7 nrot7 0 0
vnrot8 nrot8 0 0
vnrot9 nrot9 0 0
.tran 50n 1360u
.include whole_circuit.inc
.end
