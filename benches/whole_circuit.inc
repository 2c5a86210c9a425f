* whole circuit of the conversion and supply benches: controller, analog top, saved nodes and the run
.include controller.inc

xafe vdd 0 clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 dv vint e1 e5 alstherm_afe

.save v(vdd) v(clk) v(run) v(dv) v(e1) v(e5) v(vint) i(vsup)
.save v(xafe.strobe) v(xafe.g_u) v(xafe.g_fb) v(xafe.g_dv_e5) v(xafe.g_be_vss)
.save v(xafe.sel0) v(xafe.sel1) v(xafe.sel2) v(xafe.sel3) v(xafe.sel4) v(xafe.sel5)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
.save v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)

.control
set num_threads=1
* Every phase edge follows a clock edge, which is a breakpoint, so trtol 7 (which XSPICE would lower to
* 1), the default chgtol and no step cap hold: in the 96-cycle conversion at tt all 96 bits matched a run
* with trtol 1, chgtol 1e-16 and a 50 ns step cap, and vint agreed within 1.7 mV at every capture (0.03 C
* in the reading), at a fifth of the CPU time. reltol=1e-3 replaces the project's 1e-4 here. KLU solves
* the equations about a quarter faster.
set xtrtol=7
option method=gear reltol=1e-3 klu
run

* the supply that the deck applied, at the end of the run
let supply_last = v(vdd)[length(v(vdd)) - 1]
if abs(supply_last - supply_end) > 1e-3
  echo "Error: the supply ends at $&supply_last V, not at the applied $&supply_end V"
  quit 1
end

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
