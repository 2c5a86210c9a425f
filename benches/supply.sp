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
* Two 96-cycle conversions cost about twice the conversion bench's 40 CPU-minutes, so this bench converts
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
.include controller.inc

xafe vdd 0 clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 dv vint e1 e5 alstherm_afe

.save v(clk) v(run) v(dv) v(e1) v(e5) v(vint) i(vsup)
.save v(xafe.strobe) v(xafe.g_u) v(xafe.g_fb) v(xafe.g_dv_e5) v(xafe.g_be_vss)
.save v(xafe.sel0) v(xafe.sel1) v(xafe.sel2) v(xafe.sel3) v(xafe.sel4) v(xafe.sel5)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
.save v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)

.tran 50n 1360u

.control
set num_threads=1
* Latches in phase_gen flipped at larger steps with the trapezoidal method.
option method=gear trtol=2 chgtol=1e-16
run
set wr_vecnames
set wr_singlescale
let strobe = v(xafe.strobe)
let p1e = v(xafe.g_u)
let p2e = v(xafe.g_fb)
let p2dv = v(xafe.g_dv_e5)
let p2be = v(xafe.g_be_vss)
let sel0 = v(xafe.sel0)
let sel1 = v(xafe.sel1)
let sel2 = v(xafe.sel2)
let sel3 = v(xafe.sel3)
let sel4 = v(xafe.sel4)
let sel5 = v(xafe.sel5)
let idd = i(vsup)
wrdata conversion.txt clk run dv e1 e5 vint strobe p1e p2e p2dv p2be idd sel0 sel1 sel2 sel3 sel4 sel5
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
.endc
.end
