alstherm_dem supply: whole circuit and controller, a 24-cycle conversion at 1.62 V and one at 1.98 V, 25 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/alstherm_afe.sp

* The run starts from 0 V everywhere (uic), because an operating point at 0 V made res_xhigh_po's model
* overflow. Supply: a ramp from 0 V to 1.62 V, the first conversion, then 10 us up to 1.98 V and 270 us to settle
* before the second. The clock, the controller's outputs and the level at which dv is read all follow it.
.param vlow=1.62 vhigh=1.98
vsup vdd 0 pwl(0 0 10u {vlow} 960u {vlow} 970u {vhigh})

* 50 kHz clock through 1 kOhm, 10 ns edges, from 400 us
vclk clk_unit 0 pulse(0 1 400u 10n 10n 9.99u 20u)
bclk clk_source 0 v = v(clk_unit) * v(vdd)
rclk clk_source clk 1k
vclk_logic clk_logic 0 pulse(0 1 400.005u 1p 1p 10u 20u)

* controller inputs in logic levels: reset from 1 ns, released at 390 us, starts across the edges at 440 us
* and 1240 us, n_rot = 4, shuffled order. Each conversion is 24 cycles: the residue removes the
* quantisation, and a supply shift of the charge per cycle shows the same in 24 cycles as in 96.
vrst rst_n 0 pwl(0 1 1n 1 2n 0 390u 0 390.01u 1)
vstart start 0 pwl(0 0 435u 0 435.01u 1 445u 1 445.01u 0 1235u 0 1235.01u 1 1245u 1 1245.01u 0)
vdem dem_mode 0 0
vnrot0 nrot0 0 0
vnrot1 nrot1 0 0
vnrot2 nrot2 0 1
vnrot3 nrot3 0 0
vnrot4 nrot4 0 0
vnrot5 nrot5 0 0
vnrot6 nrot6 0 0
vnrot7 nrot7 0 0
vnrot8 nrot8 0 0
vnrot9 nrot9 0 0

.csparam supply_end={vhigh}
.tran 1u 1750u 0 20u uic
.include whole_circuit.inc
.end
